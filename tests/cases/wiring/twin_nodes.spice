* Two twin nodes A and B, their wiring summed in the lines below
* A: ground 1.0 + 0.5 = 1.5 fF, B 2.0 + 0.25 = 2.25 fF, IN 0.1 fF, total 3.85 fF
* B: ground 3.0 fF, A 2.25 fF, total 5.25 fF
.subckt twin_nodes IN OUT VDD VSS
X0 a IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
X1 b a VDD VDD sg13_hv_pmos w=0.7u
+ l=0.45u
C0 a VSS 1f
C1 VDD a 0.5e-15
C2 a b 2e-15
C3 b A 250a
C4 A IN 0.0001p
C5 b VSS
+ 3.0f
.ends

* Another cell on the same net names, which the sums leave out
.subckt other_cell a b VDD VSS
C0 a b 1p
C1 a VSS 1p
.ends
