# POCV cases

These are the inputs of `tests/pocv_sta.rs`, which runs `sta/pocv.tcl`, `sta/readback.tcl` and the
report parser of `sta/pocv_report.tcl` on them.

The libraries other than `interpolation.lib` were written by `add_sigma.py` from the sample library
that `invarro characterise cells/sample.toml` wrote before the writer had sigma tables. Their sigma
values are made up. In `good.lib` early and late differ at every point, late is the larger, and no
two values are equal. `no_clear_sigma.lib` has no sigma on RESET_B to Q, and
`no_inverter_slew_sigma.lib` none on the inverter's transitions. `tiny_clear_sigma.lib` and
`small_clear_sigma.lib` put a sigma on RESET_B to Q just under and just over what six digits print.
`no_sigma.lib` is that sample library unchanged, and `truncated.lib` is `good.lib` cut off inside
a sigma table.

`interpolation.lib` is written directly, not generated. Its inverter has 3 by 3 tables that are not
bilinear overall, and the test writes out the bilinear arithmetic that OpenSTA must reproduce in the
first and last interval of each axis.

The reports were printed by `report_checks -fields {slew variation} -digits 6` on the design of
`sta/pocv_path.v` with `good.lib`. `report_good.txt` is such a report as printed. The others are
edited copies of it. `report_unparsed_line.txt` has one line that fits no known row,
`report_no_variation.txt` was printed without the variation field, `report_no_path.txt` holds only
OpenSTA's answer to a path that does not exist, `report_truncated.txt` stops before its slack line,
and `report_empty.txt` is empty.

`parse_report.tcl` runs the parser on the report that `INVARRO_REPORT` names.
