# Doubled wire load

Nothing analog is drawn on ASAP7, so the layout's parasitics are stood in for by the estimated wire load of every
net (0.15 fF times wire times cscale), and the design is judged by its margins with that load doubled. `make wire2x`
runs every bench that carries wire loads (dco, tdc, loop, model, power and budget) at every corner, first with wire =
1 and then with wire = 2, and writes the table below with bench/datasheet.py. Both columns come from the same make
run. CI does not run it, because the loop bench alone would double CI's time.

A row that fails at wire = 2 is a design finding. It is mended where a block is the cause, and otherwise listed here
and in signoff/pending.

## Runs at one corner

Before the make run, the dco and tdc benches were run alone with wire = 2 (`signoff sim signoff/naiphase.toml
<bench> --corner <corner> --at wire=2`). The dco bench on 75a3c87 met every row at every corner.

| Row | tt | ss | ff | wire = 1 (CI's run of d66b225, tt / ss / ff) |
|---|---|---|---|---|
| Trim | 7 | 10 | 1 | 6 / 10 / 1 |
| range_low (GHz) | 3.185 | 3.158 | 3.135 | 3.096 / 3.165 / 3.138 |
| range_high (GHz) | 5.358 | 5.112 | 5.386 | 5.221 / 5.123 / 5.393 |
| band_overlap (%) | 5.65 | 6.43 | 5.53 | 5.73 / 6.47 / 5.56 |
| drift (%) | 0.13 | 1.14 | 0.80 | 0.29 / 0.78 / 0.78 |
| tail_margin (mV) | 25.1 | 18.2 | 24.4 | 23.7 / 18.2 / 24.4 |
| cascode_margin (mV) | 23.9 | 16.0 | 62.0 | 29.8 / 16.0 / 62.0 |

At tt the added load moved the trim from 6 to 7, which moves every row there. The drift at ss grew from 0.78 to 1.14%
against a limit of 1.5%.

The tdc bench at ss on 75a3c87 gave no figure, because ckr carried a runt pulse on every DCO rise that crossed half
of vdd with the doubled load. The cause was the retimer's flops, and the fix and its runs are in the TDC failure
notes (Runt on ckr at every DCO rise). The fix, the wider stage 2 of 066d768, was taken out once and is back in the
revision that lands the wider stage 2. On that revision (36a6b87 with the retimer of 066d768) the bench with wire = 2
reads every edge at every corner, and the largest pulse on ckr between its edges is at most 0.058 V (at ss).

| Row | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 | wire = 1 (066d768, tt / ss / ff) | Limit |
|---|---|---|---|---|---|
| tdc_decode | 0 | 0 | 0 | 0 / 0 / 0 | at most 0 |
| saff_delay (ps) | 36.8 | 67.95 | 28.9 | 39.0 / 44.7 / 26.1 | at most 60 |
| ckr_delay (ns) | 0.614 | 0.644 | 0.599 | 0.600 / 0.626 / 0.585 | at most 0.65 |
| count_valid (ns) | 0.641 | 0.683 | 0.618 | 0.613 / 0.660 / 0.603 | at most 0.70 |
| count_slack_low (ns) | 0.983 | 0.930 | 1.000 | 0.995 / 0.959 / 1.005 | at least 0 |

The wire = 2 columns come from `TDC_WORKERS=1 signoff sim signoff/naiphase.toml tdc --corner <corner> --at wire=2`
on that revision, and the wire = 1 column from `signoff sim signoff/naiphase.toml tdc --corner <corner>` on 066d768,
whose tdc level is the same. At ss the wire = 2 figures are those that 066d768 gave, to the last digit. The per-case
figures and the CPU of each run are in the TDC note (Doubled wire load).

The sampler delay misses at ss, at 4.0 GHz (67.95 ps) and 5.4 GHz (61.56 ps). The doubled load adds about 6 ps to
every sampler decision at ss, 4 ps of it in the StrongARM latch's own nodes and 2.4 ps in the wire load of q and qb,
and it moves the point where the latch is balanced 1 ps later against sclk. The figure is the latest sampler output
over the sweep, and at 4.0 GHz one read lands within a small fraction of a ps of that point, where the latch starts
regenerating from almost no difference. Two sizings of the SR latch were tried in a scratch deck and neither helped,
so the sampler is not mended, and the row stands in signoff/pending (wire2x_saff_delay). The trace and the attempts
are in the TDC failure notes (Sampler late at ss with the wire load doubled).

## Results

`make wire2x` ran on 282ae8f on this 8-core machine. Each of its two sign-off runs started every bench at every corner
at once and took about an hour of wall time (14:46 to 15:47 and 15:47 to 16:46), the first of them beside two
single-corner dco bench runs of other work. The benches printed 26496 s of CPU at wire = 1 and 21894 s at wire = 2, without the tt and ss tdc
runs at wire = 2, which stopped before printing theirs.

At wire = 1 every row gave, corner by corner, the figure that the README lists from CI's run of d66b225, but for power
(6.80 mW, since the bench now states the logic's 1.02 mW in place of the plan's 2). At wire = 2 these rows miss or give no figure:

| Row | Corner | Wire = 2 | Wire = 1 | Finding |
|---|---|---|---|---|
| tdc rows | tt, ss | no figure | met | ckr carries two edges after one reference edge in the 3.1 GHz case (at 13.04 ns at tt, 9.05 ns at ss), so the bench stops |
| settle_drift | ff | 2.31 ps | -0.87 ps | missed against 2 ps, on the settling run of the two-run form |
| model_agreement | ss | 29.9 % | 13.8 % | missed against 20 %, on the ss step run |

The ckr fault is the runt of the TDC failure notes (Runt on ckr at every DCO rise). With the wire load doubled it
crosses half of vdd at tt as well as at ss. Its mend, the wider stage 2 of the retimer's flops (066d768), was not in
282ae8f, because CI's run of 4123c3f, which carried it, entered the ff transistor check 132.9 ps early and counted 17
phase-4 edges in one reference cycle. This run shows how little it takes to move that entry. The ff check entered at
-87.9 ps with wire = 2 against +111.7 ps with wire = 1, with no cell changed. At ff the tdc bench met every row at
wire = 2 (sampler 28.9 ps, ckr 0.587 ns, count 0.607 ns, slack 1.001 ns, no decode error). The mend is back in the
revision that lands the wider stage 2, where the tdc bench alone gives every figure at wire = 2 (Runs at one corner).
make wire2x was not rerun on that revision, so the table below is still that of 282ae8f, and the loop bench was not
run with the wider stage 2 for these figures, so whether the ff check's entry holds with it is not shown here.

The settle_drift miss at ff comes from the settling run on the stand-in DCO and TDC, fitted at the corner with the
wire load doubled (fine-path pole 2.889 ns against 2.811, settled to half a TDC step at 164.1 ns against 168.1). The
step run at ss entered from fraction 0 with wire = 2 and from fraction 2 with wire = 1, and its transistor IAE was
4502.6 ps ns against the model's 3156.0. Neither was traced further, and both are listed in signoff/pending
(wire2x_settle_drift, wire2x_model_agreement).

Every other row holds at wire = 2. The least margins that moved most are the drift at ss (0.776 to 1.141 %, limit 1.5,
trim 10 at both loads) and the cascode margin at tt (29.8 to 23.9 mV), where the added load moved the trim from 6 to
7 and the codes with it. model_agreement has no figure at tt and ff at either load, since only ss runs the step on transistors
(signoff/pending, model_agreement). phase_spacing is not in the run, because the mismatch bench is not a sign-off
bench yet (`make mismatch` runs it at wire = 1 only).

<!-- rows: generated by bench/datasheet.py, do not edit by hand -->
Figures of make wire2x on 282ae8f, with wire = 1 and wire = 2. The margin is the distance inside the limit, negative outside it. Sign-off keeps no value of a row that gave none at one of its corners, so a figure marked (log) is the one that the bench printed in its log at that corner.

| Row | Corner | Limit | Unit | Wire 1 | Wire 2 | Margin, wire 1 | Margin, wire 2 |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 3.5 | GHz | 3.096 | 3.184 | 0.4038 | 0.3155 |
| range_low | ss | at most 3.5 | GHz | 3.164 | 3.158 | 0.3355 | 0.3424 |
| range_low | ff | at most 3.5 | GHz | 3.138 | 3.135 | 0.362 | 0.365 |
| range_high | tt | at least 4.75 | GHz | 5.221 | 5.358 | 0.4713 | 0.6084 |
| range_high | ss | at least 4.75 | GHz | 5.123 | 5.112 | 0.3727 | 0.3619 |
| range_high | ff | at least 4.75 | GHz | 5.393 | 5.386 | 0.6425 | 0.6359 |
| band_overlap | tt | at least 3.5 | % | 5.732 | 5.652 | 2.232 | 2.152 |
| band_overlap | ss | at least 3.5 | % | 6.47 | 6.432 | 2.97 | 2.932 |
| band_overlap | ff | at least 3.5 | % | 5.561 | 5.53 | 2.061 | 2.03 |
| drift | tt | at most 1.5 | % | 0.285 | 0.126 | 1.215 | 1.374 |
| drift | ss | at most 1.5 | % | 0.776 | 1.141 | 0.724 | 0.359 |
| drift | ff | at most 1.5 | % | 0.784 | 0.798 | 0.716 | 0.702 |
| power | tt | at most 32 | mW | 6.8 | 6.842 | 25.2 | 25.16 |
| supply_jitter | tt | at most 4 | ps | 2.402 | 2.524 | 1.598 | 1.476 |
| supply_jitter | ss | at most 4 | ps | 1.914 | 1.829 | 2.086 | 2.171 |
| supply_jitter | ff | at most 4 | ps | 3.909 | 3.681 | 0.091 | 0.319 |
| supply_jitter_stretch | tt | at most 2 | ps | 2.402 | 2.524 | -0.402 | -0.524 |
| supply_jitter_stretch | ss | at most 2 | ps | 1.914 | 1.829 | 0.086 | 0.171 |
| supply_jitter_stretch | ff | at most 2 | ps | 3.909 | 3.681 | -1.909 | -1.681 |
| bandwidth | tt | 6 to 14 | MHz | 4.42 | 4.71 | -1.58 | -1.29 |
| bandwidth | ss | 6 to 14 | MHz | 4.3 | 4.32 | -1.7 | -1.68 |
| bandwidth | ff | 6 to 14 | MHz | 4.06 | 4.21 | -1.94 | -1.79 |
| peaking | tt | at most 2 | dB | 5.4 | 5.08 | -3.4 | -3.08 |
| peaking | ss | at most 2 | dB | 5.98 | 5.64 | -3.98 | -3.64 |
| peaking | ff | at most 2 | dB | 5.21 | 4.87 | -3.21 | -2.87 |
| lock_time | tt | at most 3 | us | 1.67 | 1.67 | 1.33 | 1.33 |
| lock_time | ss | at most 3 | us | 1.774 | 1.774 | 1.226 | 1.226 |
| lock_time | ff | at most 3 | us | 1.69 | 1.766 | 1.31 | 1.234 |
| rms_jitter | tt | at most 5 | ps | 21.2 | 20.61 | -16.2 | -15.61 |
| rms_jitter | ss | at most 5 | ps | 24.07 | 23.64 | -19.07 | -18.64 |
| rms_jitter | ff | at most 5 | ps | 19.82 | 19.9 | -14.82 | -14.9 |
| rms_jitter_stretch | tt | at most 4 | ps | 21.2 | 20.61 | -17.2 | -16.61 |
| rms_jitter_stretch | ss | at most 4 | ps | 24.07 | 23.64 | -20.07 | -19.64 |
| rms_jitter_stretch | ff | at most 4 | ps | 19.82 | 19.9 | -15.82 | -15.9 |
| lock_typical | tt | at most 250 | ns | 136.1 | 144.1 | 113.9 | 105.9 |
| lock | tt | at most 250 | ns | 136.1 | 144.1 | 113.9 | 105.9 |
| lock | ss | at most 250 | ns | 132.1 | 136.1 | 117.9 | 113.9 |
| lock | ff | at most 250 | ns | 148.1 | 148.1 | 101.9 | 101.9 |
| model_agreement | tt | at most 20 | % |  |  | no figure | no figure |
| model_agreement | ss | at most 20 | % | 13.8 (log) | 29.9 (log) | 6.2 | -9.9 |
| model_agreement | ff | at most 20 | % |  |  | no figure | no figure |
| fine_rises | tt | at most 0 |  | 0 | 0 | 0 | 0 |
| fine_rises | ss | at most 0 |  | 0 | 0 | 0 | 0 |
| fine_rises | ff | at most 0 |  | 0 | 0 | 0 | 0 |
| tail_margin | tt | at least 0 | mV | 23.7 | 25.1 | 23.7 | 25.1 |
| tail_margin | ss | at least 0 | mV | 18.2 | 18.2 | 18.2 | 18.2 |
| tail_margin | ff | at least 0 | mV | 24.4 | 24.4 | 24.4 | 24.4 |
| cascode_margin | tt | at least 0 | mV | 29.8 | 23.9 | 29.8 | 23.9 |
| cascode_margin | ss | at least 0 | mV | 16 | 16 | 16 | 16 |
| cascode_margin | ff | at least 0 | mV | 62 | 62 | 62 | 62 |
| tdc_decode | tt | at most 0 |  | 0 |  | 0 | no figure |
| tdc_decode | ss | at most 0 |  | 0 |  | 0 | no figure |
| tdc_decode | ff | at most 0 |  | 0 | 0 (log) | 0 | 0 |
| saff_delay | tt | at most 60 | ps | 39 |  | 21 | no figure |
| saff_delay | ss | at most 60 | ps | 44.7 |  | 15.3 | no figure |
| saff_delay | ff | at most 60 | ps | 26.1 | 28.9 (log) | 33.9 | 31.1 |
| ckr_delay | tt | at most 0.65 | ns | 0.599 |  | 0.051 | no figure |
| ckr_delay | ss | at most 0.65 | ns | 0.626 |  | 0.024 | no figure |
| ckr_delay | ff | at most 0.65 | ns | 0.585 | 0.587 (log) | 0.065 | 0.063 |
| count_valid | tt | at most 0.7 | ns | 0.612 |  | 0.088 | no figure |
| count_valid | ss | at most 0.7 | ns | 0.659 |  | 0.041 | no figure |
| count_valid | ff | at most 0.7 | ns | 0.602 | 0.607 (log) | 0.098 | 0.093 |
| count_slack_low | tt | at least 0 | ns | 0.996 |  | 0.996 | no figure |
| count_slack_low | ss | at least 0 | ns | 0.96 |  | 0.96 | no figure |
| count_slack_low | ff | at least 0 | ns | 1.01 | 1.001 (log) | 1.01 | 1.001 |
| lock_counts | tt | at most 0 |  | 0 | 0 | 0 | 0 |
| lock_counts | ss | at most 0 |  | 0 | 0 | 0 | 0 |
| lock_counts | ff | at most 0 |  | 0 | 0 | 0 | 0 |
| lock_boundary | tt | -15.6 to 15.6 | ps | 5.41 | 4.58 | 10.19 | 11.02 |
| lock_boundary | ss | -15.6 to 15.6 | ps | 5.91 | 6.03 | 9.69 | 9.57 |
| lock_boundary | ff | -15.6 to 15.6 | ps | 5.31 | 6.54 | 10.29 | 9.06 |
| settle_drift | tt | -2 to 2 | ps | 0.51 | -0.55 | 1.49 | 1.45 |
| settle_drift | ss | -2 to 2 | ps | 0.82 | 0.04 | 1.18 | 1.96 |
| settle_drift | ff | -2 to 2 | ps | -0.87 | 2.31 | 1.13 | -0.31 |
| check_correction | tt | at least -15.6 | ps | 35.6 | 39.5 | 51.2 | 55.1 |
| check_correction | ss | at least -15.6 | ps | 27.3 | 69.5 | 42.9 | 85.1 |
| check_correction | ff | at least -15.6 | ps | 103.1 | 84.4 | 118.7 | 100 |

Rows of benches outside these runs: phase_spacing, logic_bench, logic_reset, flow_period, flow_derate, setup_slack, hold_slack, route_violations, entry_boundary, rtl_cases.
<!-- end of rows -->
