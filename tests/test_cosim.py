"""Co-simulation library: build, load in ngspice d_cosim, and codes on the analog side."""
import re

import pytest

import cosim
import spice

VDD = 0.7
PERIOD_NS = 4.0
FIRST_EDGE_NS = 2.0
TRACK_EDGE = 25          # rising edge of clk at which tracking rises, counted from 1
SETTINGS = dict(n=17, band=21, fine=50, gain=100, trim=5)

MEASURES = ["t_track", "band_reset", "fine_reset", "trim_reset", "band_end", "trim_end",
            "fine_start", "fine_end", "locked_end", "dco_en_end"]


def smoke_deck(library):
    bits = " ".join
    outputs = cosim.OUTPUTS
    analog = ["v_" + name for name in outputs]

    def code(prefix, width):
        terms = [f"v_{prefix}{i}*{2 ** i}" for i in range(width)]
        return f"let {prefix}_code = ({' + '.join(terms)})/{VDD}"

    # Fraction 3 (s = 0000) and a count that never moves: the DCO looks late every cycle.
    tdc = ["high_a", "low_a", "low_a", "low_a", "high_a"] + ["low_a"] * 4
    track_ns = FIRST_EDGE_NS + PERIOD_NS * (TRACK_EDGE - 1)
    return f"""naiphase_ctrl co-simulation smoke test
.param vdd={VDD}
vclk clk_a 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n 20p 20p 1.98n {PERIOD_NS}n)
vlow low_a 0 0
vhigh high_a 0 {{vdd}}
aclk [clk_a] [clk] in_bridge
atdc [{bits(tdc)}] [c4 c3 c2 c1 c0 s3 s2 s1 s0] in_bridge
.model in_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
{cosim.instance(library)}
aout [{bits(outputs)}] [{bits(analog)}] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20e-12 t_fall=20e-12
.control
tran 10p 160n
{code("band", 5)}
{code("fine", 7)}
{code("trim", 4)}
meas tran t_track when v_tracking={VDD / 2} rise=1
meas tran band_reset find band_code at=20n
meas tran fine_reset find fine_code at=20n
meas tran trim_reset find trim_code at=20n
meas tran fine_start find fine_code at={track_ns - 0.5}n
meas tran band_end find band_code at=159n
meas tran trim_end find trim_code at=159n
meas tran fine_end find fine_code at=159n
meas tran locked_end find v_locked at=159n
meas tran dco_en_end find v_dco_en at=159n
.endc
.end
"""


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("cosim"), **SETTINGS)


def run_smoke(library, folder):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "smoke.cir"
    deck.write_text(smoke_deck(library))
    out = spice.run(deck, folder)
    values = {}
    for name in MEASURES:
        found = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
        if not found:
            raise AssertionError(f"measure {name} missing from the ngspice output")
        values[name] = float(found.group(1))
    return values


def test_library_ports(library):
    assert library.is_file() and library.suffix == ".so"
    line = cosim.instance(library).splitlines()[0]
    assert line.split("]")[0].split() == ["actrl", "["] + cosim.INPUTS
    assert len(cosim.INPUTS) == 10 and len(cosim.OUTPUTS) == 19
    assert "delay=2e-11" in cosim.instance(library)


def test_codes_reach_analog_side(library, tmp_path):
    values = run_smoke(library, tmp_path)

    # reset presets, then the written ones
    assert round(values["band_reset"]) == 16
    assert round(values["fine_reset"]) == 64
    assert round(values["trim_reset"]) == 8
    assert round(values["band_end"]) == SETTINGS["band"]
    assert round(values["trim_end"]) == SETTINGS["trim"]
    assert round(values["fine_start"]) == SETTINGS["fine"]

    # tracking starts at its documented edge, plus the output delay and half the bridge edge
    expected = (FIRST_EDGE_NS + PERIOD_NS * (TRACK_EDGE - 1)) * 1e-9 + cosim.OUTPUT_DELAY
    assert values["t_track"] == pytest.approx(expected, abs=30e-12)

    # a DCO that never advances reads late, so the fine code must climb to its rail
    assert round(values["fine_end"]) == 127
    assert values["dco_en_end"] == pytest.approx(VDD, abs=1e-3)
    assert values["locked_end"] == pytest.approx(0.0, abs=1e-3)


def test_build_refuses_bad_settings(tmp_path):
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, band=32)
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path, gain=1.5)


def test_build_fails_without_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.BuildError):
        cosim.build(tmp_path / "out")
