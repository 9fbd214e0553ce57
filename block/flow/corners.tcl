# ixant12 sign-off corners: each Liberty corner of lib/ with the kit's OpenRCX rules
# (libs.tech/openlane/rules.openrcx.sky130A.<min|nom|max>.spef_extractor) it is timed with.
# block/spec.toml states the same pairs; tests/5_block/test_block_spec.py compares the pairs
# a run used (its signoff.log) with it.
set signoff_corners {
    tt_025C_1v80 nom
    ss_100C_1v60 max
    ff_n40C_1v95 min
}
