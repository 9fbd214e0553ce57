# ixant12 characterization: cells added to the library's Liberty

`python -m ixant.char --only ixant12__clkbuf_4 --only ixant12__antxor2_2 --only ixant12__antmaj3_2` characterized these cells alone and put their groups into lib/ixant12__<corner>.lib; every other cell's figures are those of reports/char.md.

Numbers from `lib/ixant12__<corner>.lib`.
Worst-arc delay: the largest of cell_rise/cell_fall over all arcs at input transition 0.05 ns and load 5 fF, read from the NLDM tables by bilinear interpolation (as an STA tool reads them), beside the kit cell named in CellSpec.kit_cell, read the same way from the kit's .lib of the same corner. Pin capacitance is (rise / fall) in fF; leakage is cell_leakage_power (mean over input states) in pW.

Our cells are 4.08 um (12-track) cells with the kit's device sizes on a taller row; the kit's are 2.72 um hd cells. See reports/char_validation.md for how the same engine reproduces the kit's own tables.

Last run: corners tt_025C_1v80, ff_n40C_1v95, ss_100C_1v60, 291 ngspice decks (51 answered from the cache of earlier runs, so the wall time is not a cold run's), -j 4, wall 1188 s (extraction 1 s, simulation 1187 s). ngspice time of all decks, each as first run: 1.38 core-hours. Per-corner figures: `make char-bench`.

## tt_025C_1v80

| cell | worst arc | delay (ns) | kit cell | kit delay (ns) | ratio | pin caps (fF) | kit pin caps (fF) | leakage (pW) | kit leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ixant12__clkbuf_4 | A->X cell_fall | 0.1208 | hd clkbuf_4 | 0.1338 | 0.90 | A 2.68/2.61 | A 2.23/1.98 | 1721.86 | 4.60 |
| ixant12__antmaj3_2 | CLK->X cell_rise | 0.1273 | hd maj3_2 | 0.3106 | 0.41 | A 3.28/3.67, B 3.82/4.04, CIN 1.59/1.80, CLK 6.71/6.80 | A 3.36/3.13, B 3.16/2.82, C 3.86/3.57 | 2964.76 | 3.18 |
| ixant12__antxor2_2 | CLK->X cell_rise | 0.1192 | hd xor2_2 | 0.1706 | 0.70 | A 1.60/1.84, A_N 1.56/1.79, B 1.82/1.84, B_N 1.76/1.79, CLK 6.60/6.69 | A 9.38/8.58, B 8.49/7.84 | 1836.28 | 5.59 |

## ss_100C_1v60

| cell | worst arc | delay (ns) | kit cell | kit delay (ns) | ratio | pin caps (fF) | kit pin caps (fF) | leakage (pW) | kit leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ixant12__clkbuf_4 | A->X cell_rise | 0.1681 | hd clkbuf_4 | 0.2260 | 0.74 | A 2.62/2.54 | A 2.22/2.01 | 8694.85 | 6464.42 |
| ixant12__antmaj3_2 | CLK->X cell_rise | 0.1943 | hd maj3_2 | 0.6320 | 0.31 | A 3.44/3.55, B 3.83/3.92, CIN 1.49/1.74, CLK 6.49/6.66 | A 3.30/3.09, B 3.12/2.80, C 3.79/3.56 | 4478.64 | 4810.56 |
| ixant12__antxor2_2 | CLK->X cell_rise | 0.1827 | hd xor2_2 | 0.3010 | 0.61 | A 1.51/1.78, A_N 1.46/1.73, B 1.67/1.78, B_N 1.71/1.74, CLK 6.38/6.55 | A 9.39/8.72, B 8.54/8.02 | 3086.24 | 7317.22 |

## ff_n40C_1v95

| cell | worst arc | delay (ns) | kit cell | kit delay (ns) | ratio | pin caps (fF) | kit pin caps (fF) | leakage (pW) | kit leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| ixant12__clkbuf_4 | A->X cell_fall | 0.0974 | hd clkbuf_4 | 0.0945 | 1.03 | A 2.74/2.68 | A 2.26/2.01 | 453.88 | 15.83 |
| ixant12__antmaj3_2 | CLK->X cell_rise | 0.0906 | hd maj3_2 | 0.1911 | 0.47 | A 3.74/3.77, B 4.12/4.14, CIN 1.83/1.85, CLK 7.09/6.92 | A 3.44/3.19, B 3.28/2.91, C 4.00/3.56 | 2472.67 | 15.38 |
| ixant12__antxor2_2 | A_N->X cell_rise when A&B&!B_N | 0.0847 | hd xor2_2 | 0.1156 | 0.73 | A 1.87/1.89, A_N 1.82/1.84, B 1.87/1.89, B_N 1.83/1.84, CLK 6.98/6.80 | A 9.35/8.56, B 8.41/7.72 | 1425.04 | 10.09 |

