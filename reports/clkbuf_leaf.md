# Clock-tree leaf: ixant12__clkbuf_4 (issue 16)

Written by bench/clk/leaf.py (`make clk-leaf`); this run: `python bench/clk/leaf.py -j 4` on 2026-12-17 at commit 14f6dbb, 8 ngspice decks (single-threaded, at most 4 at a time), wall time 113 s.

Each buffer (Magic-extracted with parasitic C: ours from the library GDS, the kit's sky130_fd_sc_hd__clkbuf_4 from the kit GDS as a reference) drives k ANT CLK pins of 6.03 fF each (the largest C_clk, reports/ant_margins.md section 2) plus wire(k) = 10 fF + 1 fF x (k - 1), its input a 50 ps 20-80 % edge; output 20-80 % rise / fall (ps).

Wire: the buf_2 table's 10 fF plus 1 fF per further pin; 8 pins get 17 fF, 200 um of met1 at the kit's nom met1 capacitance (sky130_fd_sc_hd__nom.tlef: 25.78e-6 pF/um2 x 0.14 um + 2 x 40.567e-6 pF/um = 0.085 fF/um), for 8 ANT cells of at most 6.90 um each (55 um abutted in a row).

**Limit.** The ANT cells' clock-slew limit at each corner is the smallest "max passing" CLK 20-80 % slew over the ANT cells in reports/ant_margins.md section 2 (the functional run at the target clock vs CLK slew): tt_025C_1v80 120 ps, ss_100C_1v60 150 ps, ss_n40C_1v60 166 ps, ff_n40C_1v95 120 ps, ff_100C_1v95 120 ps. At ss_100C_1v60 that is 150 ps (180 ps, the next slew run there, fails; the largest slew whose ramp fits T/2 there is 188 ps). At tt and ff the largest slew run was 120 ps (the next sweep point does not fit T/2), so their limit is what was run, not where the cells fail.

## Largest number of CLK pins per leaf

The largest k (of 1 .. 16) with the slower output edge of every leaf of 1 .. k pins within the corner's limit:

| corner | limit | ixant12__clkbuf_4 | ixant12__buf_2 | sky130_fd_sc_hd__clkbuf_4 |
|---|---|---|---|---|
| tt_025C_1v80 | 120 ps | 12 | 2 | 4 |
| ss_100C_1v60 | 150 ps | 10 | 2 | 3 |
| ss_n40C_1v60 | 166 ps | 10 | 1 | 2 |
| ff_n40C_1v95 | 120 ps | 14 | 2 | 5 |
| ff_100C_1v95 | 120 ps | 15 | 3 | 5 |

Requirement (ss_100C_1v60, at least 8 pins + wire within 150 ps): ixant12__clkbuf_4 drives 10 pins there: **met**.

## Output slew vs pins

rise / fall (ps), 20-80 %:

| corner | cell | k = 1 | k = 2 | k = 4 | k = 6 | k = 8 | k = 10 | k = 12 | k = 14 | k = 16 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | ixant12__clkbuf_4 | 42 / 38 | 48 / 45 | 62 / 58 | 76 / 70 | 90 / 83 | 105 / 95 | 119 / 108 | 134 / 121 | 149 / 134 |
| tt_025C_1v80 | ixant12__buf_2 | 80 / 50 | 108 / 63 | 165 / 91 | 223 / 120 | 280 / 149 | 338 / 178 | 395 / 208 | 452 / 237 | 510 / 267 |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 60 / 50 | 77 / 61 | 112 / 82 | 148 / 104 | 185 / 127 | 221 / 149 | 258 / 172 | 295 / 195 | 332 / 219 |
| ss_100C_1v60 | ixant12__clkbuf_4 | 60 / 55 | 69 / 65 | 87 / 85 | 104 / 104 | 122 / 124 | 140 / 144 | 159 / 164 | 177 / 185 | 196 / 205 |
| ss_100C_1v60 | ixant12__buf_2 | 104 / 74 | 140 / 96 | 213 / 139 | 286 / 184 | 359 / 229 | 432 / 274 | 505 / 320 | 578 / 366 | 651 / 412 |
| ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 87 / 78 | 111 / 97 | 158 / 134 | 207 / 172 | 257 / 210 | 306 / 249 | 356 / 288 | 406 / 327 | 456 / 367 |
| ss_n40C_1v60 | ixant12__clkbuf_4 | 56 / 50 | 67 / 59 | 90 / 75 | 112 / 91 | 136 / 106 | 159 / 122 | 183 / 138 | 207 / 154 | 232 / 171 |
| ss_n40C_1v60 | ixant12__buf_2 | 127 / 64 | 172 / 81 | 264 / 116 | 355 / 151 | 447 / 187 | 538 / 224 | 630 / 261 | 721 / 300 | 810 / 346 |
| ss_n40C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 103 / 72 | 136 / 87 | 202 / 117 | 268 / 147 | 335 / 178 | 402 / 209 | 468 / 241 | 535 / 273 | 602 / 307 |
| ff_n40C_1v95 | ixant12__clkbuf_4 | 32 / 30 | 38 / 35 | 50 / 44 | 63 / 53 | 75 / 61 | 88 / 70 | 102 / 78 | 115 / 87 | 128 / 96 |
| ff_n40C_1v95 | ixant12__buf_2 | 70 / 37 | 96 / 47 | 148 / 66 | 200 / 86 | 252 / 106 | 304 / 127 | 355 / 147 | 407 / 168 | 459 / 189 |
| ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 50 / 39 | 66 / 46 | 98 / 61 | 131 / 75 | 164 / 90 | 197 / 106 | 230 / 121 | 263 / 137 | 296 / 152 |
| ff_100C_1v95 | ixant12__clkbuf_4 | 36 / 34 | 43 / 40 | 54 / 51 | 66 / 62 | 77 / 73 | 89 / 84 | 101 / 95 | 113 / 106 | 125 / 117 |
| ff_100C_1v95 | ixant12__buf_2 | 64 / 43 | 87 / 55 | 133 / 80 | 179 / 105 | 225 / 131 | 272 / 157 | 318 / 183 | 364 / 209 | 410 / 235 |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 52 / 45 | 67 / 54 | 97 / 71 | 128 / 89 | 159 / 108 | 190 / 127 | 222 / 146 | 253 / 165 | 285 / 185 |

## Delay and input capacitance

50 % in -> 50 % out with 8 pins + wire (input rising / falling, ps); C_in = the charge the input takes over its rising edge / VDD, with the same load (fF):

| corner | ixant12__clkbuf_4 delay | ixant12__clkbuf_4 C_in | ixant12__buf_2 delay | ixant12__buf_2 C_in | sky130_fd_sc_hd__clkbuf_4 delay | sky130_fd_sc_hd__clkbuf_4 C_in |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 178 / 183 | 3.03 | 252 / 203 | 2.72 | 234 / 236 | 2.31 |
| ss_100C_1v60 | 253 / 253 | 2.99 | 331 / 288 | 2.68 | 350 / 355 | 2.27 |
| ss_n40C_1v60 | 253 / 266 | 2.80 | 396 / 279 | 2.54 | 397 / 377 | 2.15 |
| ff_n40C_1v95 | 135 / 144 | 3.06 | 219 / 157 | 2.76 | 188 / 184 | 2.34 |
| ff_100C_1v95 | 144 / 148 | 3.20 | 201 / 167 | 2.86 | 195 / 194 | 2.46 |

## Sizing runs

buf.clkbuf drawn with other sizes (bench/clk/leaf.py SIZING; bench-only cells), extracted and run the same way: output 20-80 % rise / fall and delay (input rising / falling) with 8 pins + wire (ps), and the largest number of pins within the limit:

| variant | sites | first stage N / P | output stage | tt_025C_1v80 slew | tt_025C_1v80 delay | tt_025C_1v80 pins | ss_100C_1v60 slew | ss_100C_1v60 delay | ss_100C_1v60 pins | ss_n40C_1v60 slew | ss_n40C_1v60 delay | ss_n40C_1v60 pins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sz_4x055_s065 | 8 | 0.65 / 1.40 | 4 x 0.55 / 1.45 | 103 / 101 | 159 / 188 | 9 | 135 / 155 | 221 / 263 | 7 | 160 / 130 | 230 / 269 | 8 |
| sz_4x065_s065 | 8 | 0.65 / 1.40 | 4 x 0.65 / 1.45 | 104 / 86 | 163 / 177 | 9 | 136 / 130 | 227 / 245 | 9 | 161 / 110 | 235 / 255 | 8 |
| sz_4x060_s050 | 8 | 0.50 / 1.45 | 4 x 0.60 / 1.45 | 107 / 92 | 184 / 178 | 9 | 142 / 140 | 263 / 247 | 8 | 164 / 118 | 268 / 254 | 8 |
| sz_5x055_s065 | 9 | 0.65 / 1.40 | 5 x 0.55 / 1.45 | 87 / 88 | 159 / 190 | 12 | 116 / 132 | 223 / 264 | 9 | 132 / 113 | 226 / 277 | 10 |
| sz_5x058_s055 (chosen) | 9 | 0.55 / 1.45 | 5 x 0.58 / 1.45 | 90 / 83 | 178 / 183 | 12 | 122 / 124 | 253 / 253 | 10 | 136 / 106 | 253 / 266 | 10 |

## Check of this bench against reports/ant_margins.md

ixant12__buf_2 with k = 8 and 10 fF of wire (the report's point), rise / fall (ps):

| corner | this bench | reports/ant_margins.md |
|---|---|---|
| tt_025C_1v80 | 252 / 134 | 252 / 134 |
| ss_100C_1v60 | 322 / 206 | 322 / 207 |
| ss_n40C_1v60 | 401 / 169 | 401 / 169 |
| ff_n40C_1v95 | 226 / 96 | 226 / 96 |
| ff_100C_1v95 | 202 / 118 | 202 / 118 |
