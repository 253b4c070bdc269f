MN0 Y A VSS
.ENDS ((((
*** not a netlist ***
