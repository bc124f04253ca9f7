# Device table

W = 1 um, tt, 25 C, |Vds| = 1.8 V, gmin 1e-18. The lesson columns are the lesson's table, rounded as it prints them, and the ratio is ours over the lesson's.

| device | L (um) | Vt (V) | lesson | ratio | Ioff | lesson | ratio | Ion | lesson | ratio |
|--------|--------|--------|--------|-------|------|--------|-------|-----|--------|-------|
| `pfet_01v8` | 0.15 | 0.520 | 0.520 | 1.000 | 280.2 pA | 280 pA | 1.001 | 183 uA | 183 uA | 1.000 |
| `pfet_01v8_hvt` | 0.15 | 0.769 | 0.769 | 1.001 | 1.514 pA | 1.51 pA | 1.002 | 133.7 uA | 134 uA | 0.998 |
| `pfet_01v8_lvt` | 0.35 | 0.215 | 0.215 | 1.002 | 3.007 nA | 3.01 nA | 0.999 | 161.9 uA | 162 uA | 0.999 |
| `nfet_01v8` | 0.15 | 0.600 | 0.600 | 0.999 | 215.5 fA | 216 fA | 0.998 | 476.9 uA | 477 uA | 1.000 |
| `nfet_01v8_lvt` | 0.15 | 0.503 | 0.502 | 1.001 | 2.904 pA | 2.9 pA | 1.002 | 544.6 uA | 545 uA | 0.999 |

The same devices at 100 C. The lesson gives Ioff at 100 C for the pfets only.

| device | Vt (V) | Ioff | lesson | ratio | Ion | Ioff 100 C / 25 C |
|--------|--------|------|--------|-------|-----|-------------------|
| `pfet_01v8` | 0.334 | 11.52 nA | 11.5 nA | 1.002 | 196.2 uA | 41.1 |
| `pfet_01v8_hvt` | 0.601 | 7.167 pA | 7.17 pA | 1.000 | 145.7 uA | 4.7 |
| `pfet_01v8_lvt` | 0.069 | 98.91 nA | 98.9 nA | 1.000 | 158.6 uA | 32.9 |
| `nfet_01v8` | 0.542 | 13.65 pA | — | — | 430.9 uA | 63.3 |
| `nfet_01v8_lvt` | 0.442 | 123.2 pA | — | — | 490.1 uA | 42.4 |

This is the device table of the Jevra architecture, S1, printed beside the figures of the lesson "Leakage: Threshold, Temperature and Multi-Vt" (ngspice 42, SKY130 tt). It is compared, not gated.

- Vt is read where |Id| reaches 100 nA x W/L, interpolated in log |Id| between the points of a 1 mV sweep of the gate.
- Ioff is |Id| at |Vgs| = 0 and Ion at |Vgs| = 1.8 V, both at |Vds| = 1.8 V, with the body on the source. Id is read in a 0 V source in the drain.
- The devices carry no drain or source area (ad, as, pd and ps are 0), as in the cells' schematics, so Ioff holds no drain diode current. A netlist extracted with areas adds it.

## Run

`$PYTHON_EXE pcell/device_table.py --out-dir build/device_table/run`, run from the repository root on 2026-12-21 with ngspice-45, one ngspice process a temperature and one thread each. The models are `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt. The sweeps behind both tables are in `doc/device_sweeps.csv`, which the same run writes.

`benches/device_table.sp` is the W = 1 um table as a plain bench, read by ngspice's own measure with a linear crossing. pytest runs it and holds it to this table within 0.5 mV and 0.1 %.

We use the combined models because they reproduce the lesson's printed run, the figures that its netlist printed for the three pfets at 25 C: Ioff and Ion within 4 ppm of the printed figures and Vt within 0.05 mV.

| figure | device | this run | printed run | ratio |
|--------|--------|----------|-------------|-------|
| ioff_std | `pfet_01v8` | 2.80237e-10 | 2.802369e-10 | 1.00000 |
| ion_std | `pfet_01v8` | 0.000182959 | 0.000182959 | 1.00000 |
| vt_std | `pfet_01v8` | 0.520028 | 0.5200544 | 0.99995 |
| ioff_hvt | `pfet_01v8_hvt` | 1.51365e-12 | 1.513651e-12 | 1.00000 |
| ion_hvt | `pfet_01v8_hvt` | 0.000133735 | 0.0001337345 | 1.00000 |
| vt_hvt | `pfet_01v8_hvt` | 0.769479 | 0.7694921 | 0.99998 |
| ioff_lvt | `pfet_01v8_lvt` | 3.00691e-09 | 3.006908e-09 | 1.00000 |
| ion_lvt | `pfet_01v8_lvt` | 0.000161862 | 0.0001618616 | 1.00000 |
| vt_lvt | `pfet_01v8_lvt` | 0.215331 | 0.2153764 | 0.99979 |

The same command with `--models '$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice' --out-dir build/device_table/ngspice_models`, run on 2026-12-20 with ngspice-45, reproduces Ioff of the std and lvt devices but gives Ion 5 to 11 % above the lesson for all five devices, and Ioff of `pfet_01v8_hvt` 0.55 times the lesson's at 25 C and 2.8 times at 100 C. It took 35 s on 2 cores, against about 12 s with the combined models, because the binned models take longer to load.

## Finger widths

`doc/device_sweeps.csv` holds the same sweeps at every finger width of `cells/*/*.spice` (0.42, 0.54, 0.69, 0.85, 0.91, 0.92, 0.97 um), each device at the widths that the cells use for its polarity, and at W = 1 um. S4 reads it.

- `stack_ioff` is the current of two equal devices in series, both gates at the off level and both bodies on the rail.
- `body_ioff` is the part of a single device's Ioff that leaves through the body rather than the source. With no junction area this is the model's GIDL.

Ioff does not scale with W. Each entry below is Ioff at the width over W times Ioff at 1 um.

| device | temp (C) | 0.42 um | 0.54 um | 0.69 um | 0.85 um | 0.91 um | 0.92 um | 0.97 um |
|--------|----------|---------|---------|---------|---------|---------|---------|---------|
| `pfet_01v8` | 25 | 0.11 | 0.36 | 0.70 | 0.91 | 0.95 | 0.96 | 0.99 |
| `pfet_01v8` | 100 | 0.20 | 0.47 | 0.75 | 0.92 | 0.96 | 0.96 | 0.99 |
| `pfet_01v8_hvt` | 25 | 3.56 | 1.83 | 1.39 | 1.15 | 1.09 | 1.08 | 1.03 |
| `pfet_01v8_hvt` | 100 | 1.28 | 1.52 | 1.43 | 1.19 | 1.11 | 1.09 | 1.03 |
| `pfet_01v8_lvt` | 25 | 2.46 | 1.44 | 1.23 | 1.10 | 1.05 | 1.05 | 1.02 |
| `pfet_01v8_lvt` | 100 | 1.74 | 1.46 | 1.25 | 1.10 | 1.06 | 1.05 | 1.02 |
| `nfet_01v8` | 25 | 0.44 | — | — | — | — | — | — |
| `nfet_01v8` | 100 | 0.54 | — | — | — | — | — | — |
| `nfet_01v8_lvt` | 25 | 0.69 | — | — | — | — | — | — |
| `nfet_01v8_lvt` | 100 | 0.76 | — | — | — | — | — | — |

The stack effect: Ioff of one device over that of the two-device stack at the same width.

| device | temp (C) | 0.42 um | 0.54 um | 0.69 um | 0.85 um | 0.91 um | 0.92 um | 0.97 um |
|--------|----------|---------|---------|---------|---------|---------|---------|---------|
| `pfet_01v8` | 25 | 4.70 | 14.71 | 32.90 | 52.76 | 59.86 | 61.01 | 66.70 |
| `pfet_01v8` | 100 | 4.70 | 8.30 | 12.84 | 16.94 | 18.31 | 18.52 | 19.59 |
| `pfet_01v8_hvt` | 25 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| `pfet_01v8_hvt` | 100 | 1.44 | 2.41 | 2.90 | 3.05 | 3.07 | 3.07 | 3.08 |
| `pfet_01v8_lvt` | 25 | 10.00 | 10.91 | 10.13 | 9.42 | 9.20 | 9.16 | 8.99 |
| `pfet_01v8_lvt` | 100 | 6.81 | 7.99 | 7.44 | 6.91 | 6.75 | 6.72 | 6.60 |
| `nfet_01v8` | 25 | 1.82 | — | — | — | — | — | — |
| `nfet_01v8` | 100 | 8.85 | — | — | — | — | — | — |
| `nfet_01v8_lvt` | 25 | 6.24 | — | — | — | — | — | — |
| `nfet_01v8_lvt` | 100 | 5.47 | — | — | — | — | — | — |

A stack cuts only the channel current. At 25 C the hvt pfet's Ioff is mostly body current (99.7 % at W = 1 um), so its stack leaks as much as one device. The share of Ioff that leaves through the body:

| device | temp (C) | 0.42 um | 0.54 um | 0.69 um | 0.85 um | 0.91 um | 0.92 um | 0.97 um |
|--------|----------|---------|---------|---------|---------|---------|---------|---------|
| `pfet_01v8` | 25 | 0.09 | 0.02 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| `pfet_01v8` | 100 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| `pfet_01v8_hvt` | 25 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| `pfet_01v8_hvt` | 100 | 0.59 | 0.25 | 0.20 | 0.20 | 0.21 | 0.21 | 0.21 |
| `pfet_01v8_lvt` | 25 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| `pfet_01v8_lvt` | 100 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| `nfet_01v8` | 25 | 0.25 | — | — | — | — | — | — |
| `nfet_01v8` | 100 | 0.00 | — | — | — | — | — | — |
| `nfet_01v8_lvt` | 25 | 0.01 | — | — | — | — | — | — |
| `nfet_01v8_lvt` | 100 | 0.00 | — | — | — | — | — | — |
