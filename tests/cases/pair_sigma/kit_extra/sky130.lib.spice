.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
