* filter levels above the leaf cells
.include $ROOT/cells/leadr.spice
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage3.spice
.include $ROOT/cells/filter.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/calibrator.spice
.include $ROOT/cells/complexfilter.spice
