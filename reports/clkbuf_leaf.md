# Clock-tree leaf: ixant12__clkbuf_4 (issue 16)

Written by bench/clk/leaf.py (`make clk-leaf`); this run: `python bench/clk/leaf.py -j 6` on 2026-12-17 at commit 0cf4cda (with uncommitted changes), 8 ngspice decks (single-threaded, at most 6 at a time), wall time 79 s.

Each buffer (Magic-extracted with parasitic C: ours from the library GDS, the kit's sky130_fd_sc_hd__clkbuf_4 from the kit GDS as a reference) drives k ANT CLK pins of 6.84 fF each (the largest C_clk, reports/ant_margins.md section 2) plus wire(k) = 10 fF + 1 fF x (k - 1), its input a 50 ps 20-80 % edge; output 20-80 % rise / fall (ps).

Wire: the buf_2 table's 10 fF plus 1 fF per further pin; 8 pins get 17 fF, 200 um of met1 at the kit's nom met1 capacitance (sky130_fd_sc_hd__nom.tlef: 25.78e-6 pF/um2 x 0.14 um + 2 x 40.567e-6 pF/um = 0.085 fF/um), for 8 ANT cells of at most 6.90 um each (55 um abutted in a row).

**Limit.** The ANT cells' clock-slew limit at each corner is the smallest "max passing" CLK 20-80 % slew over the ANT cells in reports/ant_margins.md section 2 (the functional run at the target clock vs CLK slew): tt_025C_1v80 120 ps, ss_100C_1v60 150 ps, ss_n40C_1v60 none, ff_n40C_1v95 120 ps, ff_100C_1v95 120 ps. At ss_100C_1v60 that is 150 ps (180 ps, the next slew run there, fails; the largest slew whose ramp fits T/2 there is 188 ps). At tt and ff the largest slew run was 120 ps (the next sweep point does not fit T/2), so their limit is what was run, not where the cells fail.  Cells whose slew bench fails at a corner (reports/ant_margins.md) set no limit there (a corner where none passes has no limit, 'none'): antand2_1 at ss_n40C_1v60, antmaj3_1 at ss_n40C_1v60, antxor2_1 at ss_n40C_1v60, antsum_1 at ss_n40C_1v60, antmaj3_2 at tt_025C_1v80, antmaj3_2 at ss_100C_1v60, antmaj3_2 at ss_n40C_1v60, antxor2_2 at ss_100C_1v60, antxor2_2 at ss_n40C_1v60.

## Largest number of CLK pins per leaf

The largest k (of 1 .. 16) with the slower output edge of every leaf of 1 .. k pins within the corner's limit:

| corner | limit | ixant12__clkbuf_4 | ixant12__buf_2 | sky130_fd_sc_hd__clkbuf_4 |
|---|---|---|---|---|
| tt_025C_1v80 | 120 ps | 10 | 2 | 3 |
| ss_100C_1v60 | 150 ps | 9 | 2 | 3 |
| ss_n40C_1v60 | none | - | - | - |
| ff_n40C_1v95 | 120 ps | 13 | 2 | 4 |
| ff_100C_1v95 | 120 ps | 13 | 3 | 4 |

Requirement (ss_100C_1v60, at least 8 pins + wire within 150 ps): ixant12__clkbuf_4 drives 9 pins there: **met**.

## Output slew vs pins

rise / fall (ps), 20-80 %:

| corner | cell | k = 1 | k = 2 | k = 4 | k = 6 | k = 8 | k = 10 | k = 12 | k = 14 | k = 16 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | ixant12__clkbuf_4 | 42 / 39 | 50 / 46 | 65 / 61 | 81 / 75 | 97 / 89 | 113 / 103 | 130 / 117 | 146 / 131 | 163 / 146 |
| tt_025C_1v80 | ixant12__buf_2 | 83 / 51 | 115 / 67 | 179 / 98 | 243 / 130 | 307 / 162 | 371 / 195 | 435 / 228 | 499 / 261 | 563 / 294 |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 62 / 51 | 81 / 63 | 121 / 87 | 161 / 112 | 202 / 137 | 243 / 163 | 284 / 188 | 325 / 214 | 366 / 240 |
| ss_100C_1v60 | ixant12__clkbuf_4 | 61 / 56 | 71 / 67 | 91 / 89 | 111 / 111 | 131 / 133 | 151 / 156 | 172 / 178 | 192 / 201 | 213 / 224 |
| ss_100C_1v60 | ixant12__buf_2 | 108 / 77 | 148 / 101 | 230 / 150 | 311 / 199 | 393 / 250 | 474 / 300 | 556 / 351 | 637 / 402 | 719 / 453 |
| ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 90 / 80 | 116 / 101 | 170 / 142 | 224 / 185 | 279 / 228 | 335 / 271 | 391 / 315 | 447 / 359 | 503 / 403 |
| ss_n40C_1v60 | ixant12__clkbuf_4 | 57 / 51 | 70 / 61 | 95 / 78 | 120 / 96 | 147 / 114 | 173 / 132 | 200 / 149 | 227 / 167 | 254 / 186 |
| ss_n40C_1v60 | ixant12__buf_2 | 132 / 66 | 183 / 85 | 285 / 124 | 387 / 163 | 489 / 203 | 591 / 244 | 693 / 285 | 795 / 325 | 897 / 366 |
| ss_n40C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 107 / 74 | 143 / 91 | 217 / 124 | 291 / 158 | 366 / 192 | 440 / 227 | 515 / 262 | 589 / 297 | 664 / 333 |
| ff_n40C_1v95 | ixant12__clkbuf_4 | 33 / 31 | 40 / 36 | 53 / 46 | 67 / 55 | 81 / 65 | 96 / 75 | 111 / 84 | 126 / 94 | 141 / 104 |
| ff_n40C_1v95 | ixant12__buf_2 | 73 / 38 | 102 / 49 | 160 / 71 | 218 / 93 | 276 / 115 | 333 / 138 | 391 / 161 | 449 / 185 | 507 / 208 |
| ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 52 / 40 | 69 / 48 | 105 / 64 | 142 / 81 | 179 / 97 | 216 / 114 | 252 / 132 | 289 / 149 | 326 / 167 |
| ff_100C_1v95 | ixant12__clkbuf_4 | 37 / 35 | 44 / 41 | 57 / 54 | 70 / 66 | 83 / 78 | 96 / 90 | 109 / 103 | 123 / 115 | 136 / 128 |
| ff_100C_1v95 | ixant12__buf_2 | 67 / 45 | 92 / 58 | 144 / 86 | 195 / 114 | 247 / 143 | 298 / 172 | 350 / 201 | 401 / 230 | 453 / 259 |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 54 / 46 | 70 / 56 | 104 / 75 | 138 / 96 | 173 / 116 | 208 / 138 | 244 / 159 | 279 / 181 | 314 / 203 |

## Delay and input capacitance

50 % in -> 50 % out with 8 pins + wire (input rising / falling, ps); C_in = the charge the input takes over its rising edge / VDD, with the same load (fF):

| corner | ixant12__clkbuf_4 delay | ixant12__clkbuf_4 C_in | ixant12__buf_2 delay | ixant12__buf_2 C_in | sky130_fd_sc_hd__clkbuf_4 delay | sky130_fd_sc_hd__clkbuf_4 C_in |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 183 / 188 | 3.03 | 270 / 214 | 2.72 | 246 / 245 | 2.31 |
| ss_100C_1v60 | 260 / 261 | 2.99 | 354 / 306 | 2.68 | 366 / 369 | 2.27 |
| ss_n40C_1v60 | 261 / 273 | 2.80 | 425 / 296 | 2.54 | 420 / 389 | 2.15 |
| ff_n40C_1v95 | 140 / 148 | 3.06 | 235 / 164 | 2.76 | 199 / 190 | 2.34 |
| ff_100C_1v95 | 149 / 153 | 3.20 | 215 / 176 | 2.86 | 205 / 201 | 2.46 |

## Sizing runs

buf.clkbuf drawn with other sizes (bench/clk/leaf.py SIZING; bench-only cells), extracted and run the same way: output 20-80 % rise / fall and delay (input rising / falling) with 8 pins + wire (ps), and the largest number of pins within the limit:

| variant | sites | first stage N / P | output stage | tt_025C_1v80 slew | tt_025C_1v80 delay | tt_025C_1v80 pins | ss_100C_1v60 slew | ss_100C_1v60 delay | ss_100C_1v60 pins | ss_n40C_1v60 slew | ss_n40C_1v60 delay | ss_n40C_1v60 pins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sz_4x055_s065 | 8 | 0.65 / 1.40 | 4 x 0.55 / 1.45 | 112 / 109 | 165 / 195 | 8 | 146 / 168 | 229 / 273 | 6 | 174 / 140 | 240 / 278 | - |
| sz_4x065_s065 | 8 | 0.65 / 1.40 | 4 x 0.65 / 1.45 | 112 / 93 | 169 / 183 | 8 | 147 / 140 | 235 / 254 | 8 | 175 / 118 | 245 / 262 | - |
| sz_4x060_s050 | 8 | 0.50 / 1.45 | 4 x 0.60 / 1.45 | 115 / 99 | 190 / 184 | 8 | 153 / 151 | 271 / 257 | 7 | 177 / 126 | 278 / 262 | - |
| sz_5x055_s065 | 9 | 0.65 / 1.40 | 5 x 0.55 / 1.45 | 93 / 94 | 164 / 196 | 11 | 124 / 142 | 230 / 273 | 8 | 143 / 121 | 234 / 284 | - |
| sz_5x058_s055 (chosen) | 9 | 0.55 / 1.45 | 5 x 0.58 / 1.45 | 97 / 89 | 183 / 188 | 10 | 131 / 133 | 260 / 261 | 9 | 147 / 114 | 261 / 273 | - |

## Check of this bench against reports/ant_margins.md

ixant12__buf_2 with k = 8 and 10 fF of wire (the report's point), rise / fall (ps):

| corner | this bench | reports/ant_margins.md |
|---|---|---|
| tt_025C_1v80 | 278 / 148 | 278 / 148 |
| ss_100C_1v60 | 356 / 227 | 356 / 227 |
| ss_n40C_1v60 | 443 / 185 | 443 / 186 |
| ff_n40C_1v95 | 250 / 105 | 250 / 105 |
| ff_100C_1v95 | 224 / 130 | 224 / 130 |
