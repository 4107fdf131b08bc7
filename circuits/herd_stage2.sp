* HERD second stage

.subckt herd_stage2 VDD VSS X1P X1N OUTP OUTN VBP

* common-source drivers
XMDRVP OUTP X1P VSS VSS sg13_lv_nmos w=34u l=1.04u ng=4 as=8.67p ad=5.78p ps=53.04u pd=35.36u $ gm/Id 9.7 at tt for gm2 1.86 mS, holds X1 at 0.34 V or more at every corner at rest
XMDRVN OUTN X1N VSS VSS sg13_lv_nmos w=34u l=1.04u ng=4 as=8.67p ad=5.78p ps=53.04u pd=35.36u $ gm/Id 9.7 at tt for gm2 1.86 mS, holds X1 at 0.34 V or more at every corner at rest

* PMOS loads
XMLOADP OUTP VBP VDD VDD sg13_lv_pmos w=160u l=1.04u ng=80 as=27.88p ad=27.2p ps=191.9u pd=187.2u $ 80 VBP units, 200 uA
XMLOADN OUTN VBP VDD VDD sg13_lv_pmos w=160u l=1.04u ng=80 as=27.88p ad=27.2p ps=191.9u pd=187.2u $ 80 VBP units, 200 uA

* Miller capacitors with nulling resistors
XRZP X1P ZP VSS rppd w=2u l=20u $ 2.6 kOhm, zero above the output pole
XRZN X1N ZN VSS rppd w=2u l=20u $ 2.6 kOhm, zero above the output pole
XCCP ZP OUTP cap_cmim w=25.2u l=25.2u $ 0.95 pF, 11 MHz loop crossover, sets the CM crossover near 3.4 MHz for 51 degrees of pm_cm at fast with 1.08 V
XCCN ZN OUTN cap_cmim w=25.2u l=25.2u $ 0.95 pF, 11 MHz loop crossover, sets the CM crossover near 3.4 MHz for 51 degrees of pm_cm at fast with 1.08 V

.ends herd_stage2
