* device-voltage check: a stage whose subckt is never defined
.include stages.spice
vg g 0 1
xreg g g g g block
xlost g lost_stage
.end
