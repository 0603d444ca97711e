* routes netlist with one net routed twice, written for the route record tests
.subckt shim_rail_routes VSS DRVA
CWDA DRVA VSS 8f  ; buffer to the switch gates
CWDB DRVA VSS 8f  ; as CWDA
.ends shim_rail_routes
