* the leaf of tests/cases/model_root_outer.sp: a divider with a known answer
V1 in 0 1
R1 in a 1k
R2 a 0 3k
