# Settings shared by the bank's flow steps
set block build/block
set netlist flow/regbank32/regbank32.v
set liberty liberty/itsy_typ_1p20V_25C.lib
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set rcx_rules $platform/rcx_patterns.rules
set cells {INV_X1 TAP FILL1 FILL2 PGEN_DE EPTSPC_X1 DETSPC_X1 INV_X4 BUF_X2 TIE PGEN_SE EPTSPC4_X1}

set fillers {FILL2 FILL1}

# The core starts on the 0.48 um pin grid. Its rows are 90 sites long, so that the rows whose first
# TAP comes two tap distances in still get one, and there are ten of them, an even number, so
# that the top row too meets its neighbour across VSS.
set die_area {0 0 52.80 47.04}
set core_area {4.80 6.72 48.00 40.32}

# TAP distance in um, from LU.a and LU.b of the rule table by itsy tap-distance, which make block runs
if {![info exists ::env(ITSY_TAP_DISTANCE)]} {
  error "ITSY_TAP_DISTANCE is not set; make block sets it with itsy tap-distance"
}
set tap_distance $::env(ITSY_TAP_DISTANCE)
if {![string is double -strict $tap_distance] || $tap_distance <= 0} {
  error "ITSY_TAP_DISTANCE is '$tap_distance', not a distance in um"
}

set place_density 0.70
