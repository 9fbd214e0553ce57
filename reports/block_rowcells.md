# Routed block: ixant12_rowcells

Made by `make block-rowcells` (`python -m ixant.flow rowcells`), commit 147b480, 2026-12-17; the flow's steps in ixant/flow/run.py, its scripts in block/flow/, the design in block/rowcells/, its constraints in block/spec.toml.

## Verdicts

| step | verdict |
|---|---|
| route | 0 detailed-route violations, every pin accessed, no warning outside the allowed list |
| stream | 14 cell masters merged from build/gds/ixant12.gds |
| drc | Magic drc(full): 0 errors; KLayout sky130A_mr.drc (feol, beol, offgrid): 0 items |
| lvs | netgen: Circuits match uniquely |
| signoff | no violation, no unconstrained endpoint, every net annotated |

Specification (block/spec.toml) against the applied constraints and corners: equal

## Worst slack (ns), OpenSTA with OpenRCX parasitics

| corner | RC rules | setup (max) | hold (min) | least slew margin: pin, slew / limit (ns) | least capacitance margin: pin, load / limit (pF) |
|---|---|---|---|---|---|
| tt_025C_1v80 | nom | 1.2440 | 0.5557 | fan_drv/A, 0.1002 / 1.5000 | tree_r/X, 0.0103 / 0.1830 |
| ss_100C_1v60 | max | 1.1145 | 0.6156 | tree_2/A, 0.1194 / 1.5000 | leaf_drv/X, 0.0149 / 0.2000 |
| ff_n40C_1v95 | min | 1.3129 | 0.5205 | fan_drv/A, 0.1002 / 1.5000 | leaf_drv/X, 0.0166 / 0.2000 |

## Area and wiring

- die 945.9 um^2, core (rows) 480.5 um^2
- cells without spacers (logic, ties, taps) 206.4 um^2: utilisation 43.0 % of the core; with decap and fill 100.0 %
- wirelength 530 um (li1 0, met1 212, met2 171, met3 146, met4 0, met5 0)

## Cells by master

| master | count |
|---|---|
| ixant12__buf_1 | 4 |
| ixant12__buf_2 | 4 |
| ixant12__clkbuf_4 | 1 |
| ixant12__decap_4 | 4 |
| ixant12__decap_8 | 9 |
| ixant12__fill_1 | 10 |
| ixant12__fill_2 | 14 |
| ixant12__fill_4 | 3 |
| ixant12__fill_8 | 1 |
| ixant12__inv_1 | 7 |
| ixant12__inv_2 | 6 |
| ixant12__tap_1 | 6 |
| ixant12__tiehi_1 | 1 |
| ixant12__tielo_1 | 1 |
