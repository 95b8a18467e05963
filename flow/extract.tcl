# the routed GDS carries the kit's full cell layouts, so every cell extracts to its transistors
gds read $::env(LVS_GDS)
load $::env(LVS_DESIGN)

# connectivity alone, because parasitics took the extraction from 3 s to two minutes
extract no all
extract all
ext2spice lvs
ext2spice -o $::env(LVS_LAYOUT) $::env(LVS_DESIGN).ext
quit -noprompt
