# flow: the final report gives no hold line, check_placement no count

**Seen.** The `report_worst_slack` section of a stage report holds only
`worst slack max X`, with no line for hold, and the value of
`check_placement -verbose` is an empty string, so `[check_placement]` gave no
count to print.

**Cause.** In this OpenROAD, `report_worst_slack` defaults to max delays, and
`check_placement` reports its findings as messages and stops with an error
(DPL-0033) when any is found, rather than returning a number.

**Fix.** `wendqs.flow` takes setup slack from `worst slack max` in
`6_finish.rpt`, and hold slack as the least slack of the paths in its
`report_checks -path_delay min` section (one path a group, the worse corner of
each). Both must agree to within the report's rounding with
`finish__timing__setup__ws` and `finish__timing__hold__ws` in the final
stage's metrics, and the bench prints the metrics' values. Placement
violations are `detailedplace__design__violations` from the detailed
placement stage. The later stages (the tree's repair, global routing, fill)
run `check_placement` again and stop the flow on a violation, which the bench
reports as a failure.
