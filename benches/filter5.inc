* fifth-order levels above the leaf cells
.include $ROOT/cells/leadr.spice
.include $ROOT/cells/leadr5.spice
.include $ROOT/cells/integrator5.spice
.include $ROOT/cells/stage5first.spice
.include $ROOT/cells/stage5middle.spice
.include $ROOT/cells/stage5last.spice
.include $ROOT/cells/ifstage.spice
.include $ROOT/cells/filter5.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/calibrator.spice
.include $ROOT/cells/complexfilter5.spice
