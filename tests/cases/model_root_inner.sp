* included by tests/cases/model_root_outer.sp; includes the leaf by $ROOT
.include $ROOT/tests/cases/model_root_leaf.sp
