# Global and detailed route on Metal2 to Metal5
source flow/regbank32/settings.tcl
source flow/regbank32/checks.tcl
read_db $block/5_place.odb
read_liberty $liberty
source $platform/setRC.tcl

set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $block/congestion.rpt
detailed_route -output_drc $block/route_drc.rpt -verbose 1

require_no_violations [detailed_route_num_drvs] $block/route_drc.rpt

write_db $block/6_route.odb
