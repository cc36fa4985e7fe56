* defaults.spice  bench parameters that a run may set with --at
.param cload=5p
