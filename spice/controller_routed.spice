* Routed controller in standard cells
* The netlist and the kit's cells it uses are written by make flow.
.include ../build/flow/controller_routed.spice
