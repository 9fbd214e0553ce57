# Clock-tree leaf: ixant12__clkbuf_4 (issue 16)

Written by bench/clk/leaf.py (`make clk-leaf`); this run: `python bench/clk/leaf.py -j 6` on 2026-12-17 at commit 2fbab83, 8 ngspice decks (single-threaded, at most 6 at a time), wall time 60 s.

Each buffer (Magic-extracted with parasitic C: ours from the library GDS, the kit's sky130_fd_sc_hd__clkbuf_4 from the kit GDS as a reference) drives k ANT CLK pins of 6.29 fF each (the largest C_clk, reports/ant_margins.md section 2) plus wire(k) = 10 fF + 1 fF x (k - 1), its input a 50 ps 20-80 % edge; output 20-80 % rise / fall (ps).

Wire: the buf_2 table's 10 fF plus 1 fF per further pin; 8 pins get 17 fF, 200 um of met1 at the kit's nom met1 capacitance (sky130_fd_sc_hd__nom.tlef: 25.78e-6 pF/um2 x 0.14 um + 2 x 40.567e-6 pF/um = 0.085 fF/um), for 8 ANT cells of at most 6.90 um each (55 um abutted in a row).

**Limit.** The ANT cells' clock-slew limit at each corner is the smallest "max passing" CLK 20-80 % slew over the ANT cells in reports/ant_margins.md section 2 (the functional run at the target clock vs CLK slew): tt_025C_1v80 120 ps, ss_100C_1v60 150 ps, ss_n40C_1v60 169 ps, ff_n40C_1v95 120 ps, ff_100C_1v95 90 ps. At ss_100C_1v60 that is 150 ps (180 ps, the next slew run there, fails; the largest slew whose ramp fits T/2 there is 188 ps). At tt and ff the largest slew run was 120 ps (the next sweep point does not fit T/2), so their limit is what was run, not where the cells fail.  Cells whose slew bench fails at a corner (reports/ant_margins.md) set no limit there: antmaj3_2 at tt_025C_1v80, antmaj3_2 at ss_100C_1v60, antmaj3_2 at ss_n40C_1v60, antxor2_2 at tt_025C_1v80, antxor2_2 at ss_100C_1v60, antxor2_2 at ss_n40C_1v60.

## Largest number of CLK pins per leaf

The largest k (of 1 .. 16) with the slower output edge of every leaf of 1 .. k pins within the corner's limit:

| corner | limit | ixant12__clkbuf_4 | ixant12__buf_2 | sky130_fd_sc_hd__clkbuf_4 |
|---|---|---|---|---|
| tt_025C_1v80 | 120 ps | 11 | 2 | 4 |
| ss_100C_1v60 | 150 ps | 10 | 2 | 3 |
| ss_n40C_1v60 | 169 ps | 10 | 1 | 2 |
| ff_n40C_1v95 | 120 ps | 14 | 2 | 5 |
| ff_100C_1v95 | 90 ps | 9 | 2 | 3 |

Requirement (ss_100C_1v60, at least 8 pins + wire within 150 ps): ixant12__clkbuf_4 drives 10 pins there: **met**.

## Output slew vs pins

rise / fall (ps), 20-80 %:

| corner | cell | k = 1 | k = 2 | k = 4 | k = 6 | k = 8 | k = 10 | k = 12 | k = 14 | k = 16 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | ixant12__clkbuf_4 | 42 / 39 | 49 / 45 | 63 / 59 | 78 / 72 | 92 / 85 | 107 / 98 | 123 / 111 | 138 / 124 | 154 / 138 |
| tt_025C_1v80 | ixant12__buf_2 | 81 / 50 | 110 / 64 | 170 / 93 | 229 / 123 | 289 / 153 | 348 / 184 | 408 / 214 | 467 / 245 | 527 / 276 |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 60 / 50 | 78 / 61 | 115 / 84 | 152 / 107 | 190 / 130 | 228 / 154 | 266 / 177 | 304 / 201 | 343 / 226 |
| ss_100C_1v60 | ixant12__clkbuf_4 | 60 / 55 | 70 / 66 | 88 / 86 | 106 / 107 | 125 / 127 | 144 / 148 | 163 / 169 | 182 / 190 | 202 / 211 |
| ss_100C_1v60 | ixant12__buf_2 | 105 / 75 | 143 / 97 | 218 / 143 | 294 / 189 | 370 / 236 | 446 / 283 | 521 / 330 | 597 / 378 | 673 / 426 |
| ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 88 / 79 | 112 / 98 | 162 / 137 | 213 / 176 | 264 / 216 | 315 / 256 | 367 / 296 | 419 / 337 | 471 / 379 |
| ss_n40C_1v60 | ixant12__clkbuf_4 | 56 / 51 | 68 / 59 | 91 / 76 | 115 / 92 | 139 / 109 | 164 / 125 | 189 / 142 | 214 / 159 | 239 / 175 |
| ss_n40C_1v60 | ixant12__buf_2 | 128 / 65 | 176 / 82 | 270 / 118 | 365 / 155 | 460 / 193 | 555 / 231 | 650 / 270 | 745 / 311 | 837 / 369 |
| ss_n40C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 104 / 73 | 138 / 89 | 206 / 120 | 275 / 151 | 345 / 182 | 414 / 215 | 483 / 248 | 553 / 282 | 622 / 317 |
| ff_n40C_1v95 | ixant12__clkbuf_4 | 33 / 31 | 39 / 35 | 51 / 45 | 64 / 53 | 77 / 62 | 91 / 71 | 105 / 80 | 118 / 89 | 132 / 98 |
| ff_n40C_1v95 | ixant12__buf_2 | 71 / 37 | 98 / 47 | 152 / 67 | 206 / 88 | 259 / 109 | 313 / 130 | 367 / 152 | 421 / 173 | 474 / 195 |
| ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 51 / 39 | 67 / 47 | 100 / 62 | 134 / 77 | 168 / 93 | 203 / 108 | 237 / 124 | 271 / 141 | 306 / 157 |
| ff_100C_1v95 | ixant12__clkbuf_4 | 37 / 34 | 43 / 40 | 55 / 52 | 67 / 63 | 79 / 75 | 91 / 86 | 103 / 97 | 116 / 109 | 129 / 121 |
| ff_100C_1v95 | ixant12__buf_2 | 65 / 44 | 89 / 56 | 136 / 82 | 184 / 108 | 232 / 135 | 280 / 161 | 328 / 188 | 376 / 216 | 424 / 243 |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 53 / 45 | 68 / 54 | 99 / 73 | 131 / 91 | 163 / 111 | 196 / 130 | 229 / 150 | 262 / 170 | 294 / 191 |

## Delay and input capacitance

50 % in -> 50 % out with 8 pins + wire (input rising / falling, ps); C_in = the charge the input takes over its rising edge / VDD, with the same load (fF):

| corner | ixant12__clkbuf_4 delay | ixant12__clkbuf_4 C_in | ixant12__buf_2 delay | ixant12__buf_2 C_in | sky130_fd_sc_hd__clkbuf_4 delay | sky130_fd_sc_hd__clkbuf_4 C_in |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 179 / 185 | 3.03 | 258 / 207 | 2.72 | 238 / 239 | 2.31 |
| ss_100C_1v60 | 255 / 256 | 2.99 | 339 / 293 | 2.68 | 355 / 360 | 2.27 |
| ss_n40C_1v60 | 256 / 268 | 2.80 | 405 / 282 | 2.54 | 405 / 380 | 2.15 |
| ff_n40C_1v95 | 137 / 145 | 3.06 | 224 / 159 | 2.76 | 192 / 186 | 2.34 |
| ff_100C_1v95 | 146 / 149 | 3.20 | 206 / 170 | 2.86 | 198 / 196 | 2.46 |

## Sizing runs

buf.clkbuf drawn with other sizes (bench/clk/leaf.py SIZING; bench-only cells), extracted and run the same way: output 20-80 % rise / fall and delay (input rising / falling) with 8 pins + wire (ps), and the largest number of pins within the limit:

| variant | sites | first stage N / P | output stage | tt_025C_1v80 slew | tt_025C_1v80 delay | tt_025C_1v80 pins | ss_100C_1v60 slew | ss_100C_1v60 delay | ss_100C_1v60 pins | ss_n40C_1v60 slew | ss_n40C_1v60 delay | ss_n40C_1v60 pins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sz_4x055_s065 | 8 | 0.65 / 1.40 | 4 x 0.55 / 1.45 | 106 / 104 | 161 / 190 | 9 | 138 / 159 | 224 / 267 | 7 | 164 / 133 | 233 / 272 | 8 |
| sz_4x065_s065 | 8 | 0.65 / 1.40 | 4 x 0.65 / 1.45 | 107 / 88 | 165 / 179 | 9 | 140 / 133 | 229 / 248 | 8 | 166 / 113 | 239 / 257 | 8 |
| sz_4x060_s050 | 8 | 0.50 / 1.45 | 4 x 0.60 / 1.45 | 109 / 94 | 186 / 180 | 9 | 145 / 143 | 266 / 250 | 8 | 168 / 120 | 271 / 257 | 8 |
| sz_5x055_s065 | 9 | 0.65 / 1.40 | 5 x 0.55 / 1.45 | 89 / 90 | 161 / 192 | 12 | 118 / 135 | 225 / 267 | 9 | 136 / 116 | 228 / 280 | 10 |
| sz_5x058_s055 (chosen) | 9 | 0.55 / 1.45 | 5 x 0.58 / 1.45 | 92 / 85 | 179 / 185 | 11 | 125 / 127 | 255 / 256 | 10 | 139 / 109 | 256 / 268 | 10 |

## Check of this bench against reports/ant_margins.md

ixant12__buf_2 with k = 8 and 10 fF of wire (the report's point), rise / fall (ps):

| corner | this bench | reports/ant_margins.md |
|---|---|---|
| tt_025C_1v80 | 260 / 139 | 260 / 139 |
| ss_100C_1v60 | 333 / 213 | 333 / 213 |
| ss_n40C_1v60 | 415 / 174 | 415 / 174 |
| ff_n40C_1v95 | 234 / 99 | 234 / 99 |
| ff_100C_1v95 | 209 / 122 | 209 / 122 |
