"""Merging of parallel instances, and the DCO bench's own measurements."""
import math
import os
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco  # noqa: E402
import spice  # noqa: E402
from merge import MergeError, merge_text  # noqa: E402

PAIR = """.subckt demo a b c vdd vss
N1_1 a b c vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ pair
N1_2 a b c vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ pair
N2 a b c vss nmos_lvt l=40n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ other length
N3 c b a vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.96e-07 pdej=1.96e-07   $ other nodes
Cw_a a vss {0.15f*wire*cscale}
.ends demo
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "nN"}


# merge rules

def test_parallel_instances_fuse_with_summed_fins_and_junctions():
    merged = devices(merge_text(PAIR))
    assert set(merged) == {"N1_1", "N2", "N3"}
    fields = dict(field.split("=") for field in merged["N1_1"].split("$")[0].split()[6:])
    assert float(fields["nfin"]) == 4
    assert math.isclose(float(fields["asej"]), 4.76e-15)
    assert math.isclose(float(fields["pdej"]), 3.92e-07)


def test_other_length_or_nodes_stay_apart():
    merged = devices(merge_text(PAIR))
    assert "l=40n" in merged["N2"] and "nfin=2 " in merged["N2"]
    assert merged["N3"].split()[1:4] == ["c", "b", "a"]


def test_devices_in_different_subcircuits_stay_apart():
    text = PAIR + PAIR.replace("demo", "other")
    assert merge_text(text).count("nfin=4") == 2


def test_garbled_device_line_fails():
    with pytest.raises(MergeError):
        merge_text(PAIR.replace("l=20n nfin=2 asej", "l=20n nfin 2 asej", 1))


def test_junction_on_only_some_instances_fails():
    with pytest.raises(MergeError):
        merge_text(PAIR.replace(" asej=2.38e-15", "", 1))


# frequency measurement

def sine(frequency, phase=0.0, stop=3e-9, step=1e-12):
    times = [i * step for i in range(int(stop / step))]
    return times, [math.sin(2 * math.pi * frequency * t + phase) for t in times]


def test_frequency_of_a_known_sine():
    times, values = sine(4.0e9, phase=0.7)
    assert dco.frequency_from_wave(times, values, 0.5e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_rising_crossings_only():
    times, values = sine(3.0e9)
    rising = dco.rising_crossings(times, values, 0.0)
    falling = dco.rising_crossings(times, [-v for v in values], 0.0)
    assert rising[0] == pytest.approx(1 / 3.0e9, rel=1e-3)
    assert falling[0] == pytest.approx(0.5 / 3.0e9, rel=1e-3)


def test_stopped_ring_fails():
    times = [i * 1e-12 for i in range(3000)]
    with pytest.raises(dco.MeasureError):
        dco.frequency_from_wave(times, [0.01] * len(times), 0.5e-9)


def test_unsettled_ring_fails():
    times = [i * 1e-12 for i in range(3000)]
    values = [math.sin(2 * math.pi * (2e9 + 1e18 * t) * t) for t in times]
    with pytest.raises(dco.MeasureError):
        dco.frequency_from_wave(times, values, 0.5e-9)


def test_garbled_or_empty_wave_fails(tmp_path):
    bad = tmp_path / "bad.dat"
    bad.write_text("1e-12 0.1\n2e-12 nan?\n")
    with pytest.raises(dco.MeasureError):
        dco.read_wave(bad)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(dco.MeasureError):
        dco.read_wave(empty)


# band overlap and trim centring

def test_overlap_picks_the_least_in_either_order():
    low = [3.40e9, 3.60e9, 3.80e9]
    high = [3.70e9, 3.90e9, 4.10e9]
    # band 0 top 3.70 against band 1 bottom 3.60 (2.78 %), band 1 top 3.90 against 3.80 (2.63 %)
    assert dco.overlap_pct(low, high) == pytest.approx(100 * 0.1 / 3.8, rel=1e-9)
    high_swapped = [3.68e9, 3.95e9, 4.10e9]
    assert dco.overlap_pct(low, high_swapped) == pytest.approx(100 * 0.08 / 3.6, rel=1e-9)


def test_gap_between_bands_is_negative():
    assert dco.overlap_pct([3.5e9, 3.8e9], [3.7e9, 4.0e9]) < 0


def test_trim_balance_sign():
    assert dco.balance(3.0e9, 4.9e9) > 0
    assert dco.balance(3.45e9, 5.6e9) < 0


# merged against plain netlist on transistors

def test_merged_ring_matches_plain_at_tt(tmp_path, monkeypatch):
    monkeypatch.setenv("NAIPHASE_CORNER", "tt")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    spice.write_spiceinit(tmp_path)
    header, netlist = spice.header_and_netlist(tmp_path)
    plain = dco.frequency(tmp_path, header, netlist, 16, 64, 8, merged=False)
    merged = dco.frequency(tmp_path, header, netlist, 16, 64, 8, merged=True)
    assert merged == pytest.approx(plain, rel=1e-3)


def test_merged_netlist_is_never_seen_half_written(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PAIR * 400)
    expected = merge_text(netlist.read_text())
    target = tmp_path / "cells_merged.spice"
    done = threading.Event()
    seen = []

    def reader():
        while not done.is_set():
            if target.exists():
                seen.append(target.read_text() == expected)

    def writer():
        for step in range(20):
            # a netlist newer than the copy makes every call write it again
            stamp = target.stat().st_mtime + 1 if target.exists() else 0
            os.utime(netlist, (stamp, stamp))
            dco.merged_netlist(tmp_path, netlist)

    check = threading.Thread(target=reader)
    writers = [threading.Thread(target=writer) for _ in range(4)]
    check.start()
    for thread in writers:
        thread.start()
    for thread in writers:
        thread.join()
    done.set()
    check.join()
    assert seen and all(seen)
    assert not list(tmp_path.glob("*.partial"))

