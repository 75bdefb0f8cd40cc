# Period jitter over the supply and temperature box

Made by `make sweep-jitter-box` (commit aeff2bf, with uncommitted changes): benches/jitter_box.py ran

    signoff sim signoff/bugosc.toml jitter --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,85 --samples 0 -j 2 --out build/jitter_box/box
    signoff sim signoff/bugosc.toml jitter --corner tt,ss_cold,ff_hot --at vdd=1.8 --at temp=27 --samples 0 -j 2 --out build/jitter_box/nom

Netlists as run: extracted bugosc_core; schematic bugosc_decap, bugosc_ref, bugosc_restore, bugosc_sense, sky130_fd_sc_hd__dlclkp_1. Each run is the jitter bench (an estimate from .noise, not a transient measurement):
the 8 MHz code found at 27 C, 1.8 V at the run's process corner, then the ring at the run's supply
and temperature; terms in ps (stage, bias white, bias flicker, starve flicker, restorer; total their
root-sum-square). The kit's res_high_po has no flicker model: the poly resistors' flicker is not in
the bias flicker term. 15 runs, 1 failed; CPU 38.8 min, wall 67.8 min (-j 2).

## tt (tt, typical R and C)

| vdd (V) | temp (C) | code | f (MHz) | total | stage | bias white | bias flicker | starve flicker | restorer | share rising | share falling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.62 | -40 | 23 | 7.123 | 107.4 | 79.6 | 60.4 | 36.4 | 7.5 | 13.1 | 0.898 | 0.070 |
| 1.62 | 85 | 23 | 10.278 | 64.3 | 53.2 | 30.5 | 16.5 | 4.7 | 8.6 | 0.977 | -0.036 |
| 1.8 | 27 | 23 | 7.952 | 86.4 | 66.7 | 46.5 | 26.7 | 6.5 | 10.3 | 0.975 | 0.039 |
| 1.98 | -40 | 23 | 5.421 | 149.9 | 102.2 | 92.8 | 55.6 | 10.4 | 15.0 | 0.904 | 0.241 |
| 1.98 | 85 | 23 | 7.313 | 103.8 | 79.5 | 57.7 | 30.1 | 6.8 | 12.9 | 0.956 | 0.294 |

Worst at tt: 149.9 ps at 1.98 V, -40 C (run folder build/jitter_box/box/spec/jitter/tt_temp_-40.0_vdd_1.98).

## ss_cold (ss, high R and C)

| vdd (V) | temp (C) | code | f (MHz) | total | stage | bias white | bias flicker | starve flicker | restorer | share rising | share falling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.62 | -40 | 32 | 7.077 | 106.7 | 79.0 | 59.9 | 36.3 | 7.2 | 13.4 | 0.871 | 0.090 |
| 1.62 | 85 | 32 | 10.232 | 62.2 | 51.5 | 29.3 | 16.0 | 4.6 | 8.8 | 0.950 | -0.032 |
| 1.8 | 27 | 32 | 8.055 | 81.0 | 62.7 | 43.3 | 25.0 | 6.2 | 9.9 | 0.954 | 0.017 |
| 1.98 | -40 | 32 | 5.723 | 132.1 | 91.9 | 79.8 | 48.6 | 9.5 | 13.9 | 0.908 | 0.163 |
| 1.98 | 85 | 32 | 7.960 | 88.6 | 68.9 | 47.6 | 25.6 | 6.4 | 11.8 | 1.025 | 0.159 |

Worst at ss_cold: 132.1 ps at 1.98 V, -40 C (run folder build/jitter_box/box/spec/jitter/ss_cold_temp_-40.0_vdd_1.98).

## ff_hot (ff, low R and C)

| vdd (V) | temp (C) | code | f (MHz) | total | stage | bias white | bias flicker | starve flicker | restorer | share rising | share falling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.62 | -40 | 16 | 7.473 | 102.8 | 76.4 | 57.6 | 34.8 | 7.3 | 12.2 | 0.920 | 0.054 |
| 1.62 | 85 | 16 | 10.712 | 63.3 | 52.4 | 29.9 | 16.2 | 4.7 | 8.6 | 1.003 | -0.041 |
| 1.8 | 27 | 16 | 8.077 | 90.8 | 69.5 | 49.4 | 28.3 | 6.7 | 11.0 | 1.015 | 0.078 |
| 1.98 | -40 | 16 | 5.282 | 158.3 | 106.5 | 99.4 | 59.0 | 10.7 | 15.4 | 0.863 | 0.315 |
| 1.98 | 85 | failed: cannot read /work/main/build/jitter_box/box/spec/jitter/ff_hot_temp_85.0_vdd_1.98/jitter_terms.txt: [Errno 2] No such file or directory: '/work/main/build/jitter_box/box/spec/jitter/ff_hot_temp_85.0_vdd_1.98/jitter_terms.txt' |||||||||

Worst at ff_hot: 158.3 ps at 1.98 V, -40 C (run folder build/jitter_box/box/spec/jitter/ff_hot_temp_-40.0_vdd_1.98).

Worst of the box: 158.3 ps at ff_hot, 1.98 V, -40 C (row jitter: at most 250 ps; stretch 120 ps).
