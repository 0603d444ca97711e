* routes netlist written for the route record tests
.subckt shim_rail_routes VSS DRVA IFP
CWDA DRVA VSS 8f  ; buffer to the switch gates
CWIP IFP VSS 1e-14  ; outputs to the pin
.ends shim_rail_routes
