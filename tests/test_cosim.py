"""Co-simulation library: build, load in ngspice d_cosim, and codes on the analog side."""
import re

import pytest

import cosim
import spice

VDD = 0.7
PERIOD_NS = 4.0
FIRST_EDGE_NS = 2.0
TRACK_EDGE = 21          # rising edge of clk at which tracking rises, counted from 1
BOOT_EDGES = 16          # edges of the boot burst before the first clk edge
SETTINGS = dict(n=17, band=21, fine=50, gain=100, trim=5)

MEASURES = ["t_track", "band_start", "fine_start", "trim_start", "dco_en_start", "band_end",
            "trim_end", "fine_track", "fine_end", "locked_end", "dco_en_end", "band_low",
            "band_high", "fine_low", "fine_high"]


def boot_source(edges):
    """A burst of boot edges 50 ps apart, ending before the first clk edge."""
    if edges == 0:
        return "vboot boot_a 0 0"
    return f"vboot boot_a 0 PULSE(0 {{vdd}} 0.1n 5p 5p 20p 50p {edges})"


def smoke_deck(library, boot_edges=0):
    bits = " ".join
    outputs = cosim.OUTPUTS
    analog = ["v_" + name for name in outputs]

    def code(prefix, width):
        terms = [f"v_{prefix}{i}*{2 ** i}" for i in range(width)]
        return f"let {prefix}_code = ({' + '.join(terms)})/{VDD}"

    # Fraction 3 (s = 0000) and a count that never moves: the DCO looks late every cycle.
    tdc = ["high_a", "low_a", "low_a", "low_a", "high_a"] + ["low_a"] * 4
    track_ns = FIRST_EDGE_NS + PERIOD_NS * (TRACK_EDGE - boot_edges - 1)
    end_ns = track_ns + 62
    return f"""naiphase_ctrl co-simulation smoke test
.param vdd={VDD}
vclk clk_a 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n 20p 20p 1.98n {PERIOD_NS}n)
vlow low_a 0 0
vhigh high_a 0 {{vdd}}
{boot_source(boot_edges)}
aclk [boot_a clk_a] [boot clk] in_bridge
atdc [{bits(tdc)}] [c4 c3 c2 c1 c0 s3 s2 s1 s0] in_bridge
.model in_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
{cosim.instance(library, SETTINGS['band'], SETTINGS['fine'], SETTINGS['trim'])}
aout [{bits(outputs)}] [{bits(analog)}] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20e-12 t_fall=20e-12
.control
op
print v_band4 v_band3 v_band2 v_band1 v_band0 v_fine6 v_fine0 v_trim2 v_trim0 v_dco_en v_tracking
tran 10p {end_ns}n
{code("band", 5)}
{code("fine", 7)}
{code("trim", 4)}
meas tran t_track when v_tracking={VDD / 2} rise=1
meas tran band_start find band_code at=0.5n
meas tran fine_start find fine_code at=0.5n
meas tran trim_start find trim_code at=0.5n
meas tran dco_en_start find v_dco_en at=0.5n
meas tran fine_track find fine_code at={track_ns - 0.5}n
meas tran band_low min band_code from=0 to={track_ns - 0.5}n
meas tran band_high max band_code from=0 to={track_ns - 0.5}n
meas tran fine_low min fine_code from=0 to={track_ns - 0.5}n
meas tran fine_high max fine_code from=0 to={track_ns - 0.5}n
meas tran band_end find band_code at={end_ns - 1}n
meas tran trim_end find trim_code at={end_ns - 1}n
meas tran fine_end find fine_code at={end_ns - 1}n
meas tran locked_end find v_locked at={end_ns - 1}n
meas tran dco_en_end find v_dco_en at={end_ns - 1}n
.endc
.end
"""


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("cosim"), **SETTINGS)


def run_smoke(library, folder, boot_edges=0):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "smoke.cir"
    deck.write_text(smoke_deck(library, boot_edges))
    out = spice.run(deck, folder)
    values = {}
    for name in ["band4", "band3", "band2", "band1", "band0", "fine6", "fine0", "trim2",
                 "trim0", "dco_en", "tracking"]:
        found = re.search(rf"^v_{name}\s*=\s*(\S+)", out, re.M)
        if not found:
            raise AssertionError(f"operating point of v_{name} missing from the ngspice output")
        values["op_" + name] = float(found.group(1))
    for name in MEASURES:
        found = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
        if not found:
            raise AssertionError(f"measure {name} missing from the ngspice output")
        values[name] = float(found.group(1))
    return values


def test_library_ports(library):
    assert library.is_file() and library.suffix == ".so"
    card = (library.parent / "loop_cosim.cir").read_text()
    line = card.splitlines()[1]
    assert line == cosim.instance(library, SETTINGS["band"], SETTINGS["fine"],
                                  SETTINGS["trim"]).splitlines()[0]
    assert line.split("]")[0].split() == ["actrl", "["] + cosim.INPUTS
    assert len(cosim.INPUTS) == 11 and len(cosim.OUTPUTS) == 19
    assert "delay=2e-11" in card


def test_start_pattern():
    # band 21 = 10101, fine 50 = 0110010, trim 5 = 0101, dco_en only among the flags
    assert cosim.start_pattern(21, 50, 5) == [0, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0,
                                              1, 0, 1, 0, 1]
    assert cosim.start_pattern(0, 0, 0) == [0, 0, 1] + [0] * 16


@pytest.mark.parametrize("boot_edges", [0, BOOT_EDGES])
def test_codes_reach_analog_side(library, tmp_path, boot_edges):
    values = run_smoke(library, tmp_path, boot_edges)

    # preset codes in the operating point: band 21 = 10101, fine 50 = 0110010, trim 5 = 0101
    expected_op = dict(band4=1, band3=0, band2=1, band1=0, band0=1, fine6=0, fine0=0, trim2=1,
                       trim0=1, dco_en=1, tracking=0)
    for name, bit in expected_op.items():
        assert values["op_" + name] == pytest.approx(bit * VDD, abs=1e-3), name

    # preset codes from the start, and the written ones held until tracking
    assert round(values["band_start"]) == SETTINGS["band"]
    assert round(values["fine_start"]) == SETTINGS["fine"]
    assert round(values["trim_start"]) == SETTINGS["trim"]
    assert values["dco_en_start"] == pytest.approx(VDD, abs=1e-3)
    assert round(values["fine_track"]) == SETTINGS["fine"]
    for code in ("band", "fine"):
        assert values[f"{code}_low"] == pytest.approx(SETTINGS[code], abs=1e-3)
        assert values[f"{code}_high"] == pytest.approx(SETTINGS[code], abs=1e-3)
    assert round(values["band_end"]) == SETTINGS["band"]
    assert round(values["trim_end"]) == SETTINGS["trim"]

    # tracking starts at its documented edge, less the boot edges, plus the output delay and
    # half the bridge edge
    expected = (FIRST_EDGE_NS + PERIOD_NS * (TRACK_EDGE - boot_edges - 1)) * 1e-9 + cosim.OUTPUT_DELAY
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
