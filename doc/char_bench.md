# Characterisation bench: the new method beside the old

Written by `make char-bench` (`python -m char.bench`), which writes it again. Both methods
characterise jv_xor2_1 at every corner on the same extracted netlist, and every entry of the
new method's tables is compared with the old method's.

- command: `python -m char.bench --cell jv_xor2_1 --out build/char-bench --report doc/char_bench.md --jobs 6`
- date: 2026-12-20 11:35 UTC, 85 s in all
- machine: 8 cores, 6 workers
- ngspice: ngspice-45, one thread a process
- netlist: `build/extracted/jv_xor2_1.spice` (sha256 df942bbef65a4fa3)
- old method: the kit's combined models, a 5 ps ceiling on the step, ngspice's default tolerances and its `meas`
- new method: the kit's models cut to the subcircuits the cell uses, truncation-error step control with the tolerances of `[grid]`, crossings read from the written waveform by a cubic; pin capacitance from the nominal entry run again by the old method in the same process

CPU time is each ngspice process's own user and system time, as `wait4` gives it: the model load and every transient.

| corner | transients | old method (s) | new method (s) | ratio |
|--------|------------|----------------|----------------|-------|
| tt_025C_1v80 | 196 | 65.3 | 17.9 | 3.65 |
| tt_100C_1v80 | 196 | 64.6 | 16.0 | 4.04 |
| ss_100C_1v60 | 196 | 64.6 | 16.7 | 3.88 |
| all | 588 | 194.5 | 50.5 | 3.85 |

speed-up (ngspice CPU time): 3.85 x

The largest deviation of each kind over 3552 entries at 3 corners. An entry keeps its bound (`[reference]` in `char/cells.toml`) if either its % or its absolute figure is within it, so each row gives the entry of the largest % with its absolute figure, and the entry of the largest absolute figure with its %; the last column gives the entry nearest its bound, as the part of the bound it takes (the lesser of its two parts).

| kind | bound | largest % | at | largest absolute | at | nearest its bound |
|------|-------|-----------|----|------------------|----|-------------------|
| delay | 0.5 % or 0.5 ps | 0.213 % (0.179 ps) | tt_025C_1v80: B positive rise [0][1] | 0.551 ps (0.0667 %) | ss_100C_1v60: A negative rise [0][6] | 0.42 (ss_100C_1v60: B positive rise [0][0]) |
| transition | 0.5 % or 0.5 ps | 1.06 % (0.326 ps) | tt_025C_1v80: A negative rise [0][0] | 1.9 ps (0.253 %) | ss_100C_1v60: A negative fall [4][6] | 0.70 (tt_025C_1v80: B positive fall [6][4]) |
| energy | 1 % or 0.05 fJ | 0.572 % (0.178 fJ) | tt_100C_1v80: B positive fall [6][1] | 0.178 fJ (0.572 %) | tt_100C_1v80: B positive fall [6][1] | 0.57 (tt_100C_1v80: B positive fall [6][1]) |
| leakage | 0.1 % | 0 % | tt_025C_1v80: leakage A=0 B=0 | | | 0.00 (tt_025C_1v80: leakage A=0 B=0) |
| capacitance | 0.1 % | 0 % | tt_025C_1v80: capacitance A rise | | | 0.00 (tt_025C_1v80: capacitance A rise) |

Entries past their bound: 0.
