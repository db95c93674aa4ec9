* two-section library in the layout of the kit's, for the model-card patch
.lib tt
.param sheet = 2000
.include resistors.spice
.endl tt

.lib hh
.param sheet = 2300
.include missing.spice
.endl hh
