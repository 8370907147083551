# Review table

One line for each finding of the plan's design review (findings R1-R8, in
the plan's section "Design review"), with the test or run that covers it
and its status, and the cases of the second review of the plan (also in
doc/design_review.rst). "Schematic" means that the figure comes from the
schematic netlists of the six cells with junction areas, estimated wire
loads and MIM bottom-plate parasitics; nothing here is from an extracted
layout or from the model. Runs are named by the bench and the corner of
`signoff sim signoff/baudrel.toml BENCH --corner CORNER` or by the CI run.

| | finding | test or run | status |
|---|---|---|---|
