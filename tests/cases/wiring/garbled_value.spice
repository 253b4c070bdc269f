* A capacitor whose value is no SPICE number
.subckt twin_nodes IN OUT VDD VSS
C0 a VSS 1f
C1 a b 1.2.3f
.ends
