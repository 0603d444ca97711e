* routes netlist with a resistor, written for the route record tests
.subckt shim_rail_routes VSS DRVA
RWDA DRVA VSS 1k
.ends shim_rail_routes
