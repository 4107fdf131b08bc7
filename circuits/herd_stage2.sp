* HERD second stage

.subckt herd_stage2 VDD VSS X1P X1N OUTP OUTN VBP

* common-source drivers
XMDRVP OUTP X1P VSS VSS sg13_lv_nmos w=45u l=1.04u ng=4 as=11.48p ad=7.65p ps=69.54u pd=46.36u $ gm/Id 12 for gm2 1.7 mS, holds X1 near 0.34 V
XMDRVN OUTN X1N VSS VSS sg13_lv_nmos w=45u l=1.04u ng=4 as=11.48p ad=7.65p ps=69.54u pd=46.36u $ gm/Id 12 for gm2 1.7 mS, holds X1 near 0.34 V

* PMOS loads
XMLOADP OUTP VBP VDD VDD sg13_lv_pmos w=120u l=1.04u ng=60 as=21.08p ad=20.4p ps=145.1u pd=140.4u $ 60 VBP units, 150 uA
XMLOADN OUTN VBP VDD VDD sg13_lv_pmos w=120u l=1.04u ng=60 as=21.08p ad=20.4p ps=145.1u pd=140.4u $ 60 VBP units, 150 uA

* Miller capacitors with nulling resistors
XRZP X1P ZP VSS rppd w=2u l=20u $ 2.6 kOhm, zero above the output pole
XRZN X1N ZN VSS rppd w=2u l=20u $ 2.6 kOhm, zero above the output pole
XCCP ZP OUTP cap_cmim w=21.6u l=21.6u $ 0.7 pF, 13 MHz loop crossover with 58 degrees at fast
XCCN ZN OUTN cap_cmim w=21.6u l=21.6u $ 0.7 pF, 13 MHz loop crossover with 58 degrees at fast

.ends herd_stage2
