* HERD bias mirror

.subckt herd_bias VDD VSS IBIAS VBP

* input diode
XMIN IBIAS IBIAS VSS VSS sg13_lv_nmos w=7u l=4u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u $ 10 uA, 10 /V

* PMOS reference line
XMREF VBP IBIAS VSS VSS sg13_lv_nmos w=6.6u l=4u ng=4 as=1.683p ad=1.122p ps=11.94u pd=7.96u $ 6% narrower than XMIN for its 0.3 V higher Vds
XMVBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=1.04u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ four 2 um units at 2.5 uA, 10 /V

* VBP bypass
* The outputs reach VBP through the gate capacitance of the second-stage loads, and VBP feeds
* the tail back into X1, which costs common-mode phase margin. The capacitor holds VBP to VDD.
XCVBP VBP VDD cap_cmim w=52u l=52u $ 4 pF

.ends herd_bias
