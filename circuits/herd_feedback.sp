* HERD feedback network

.subckt herd_feedback VDD VSS INP INN OUTP OUTN SNP SNN SHORT FB_OPEN

* A 2 kOhm unit is 7.6 squares of rppd, so 223 um2 sets its width at 5.4 um.

* input resistor, P side
XRINP1 INP rinp1 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRINP2 rinp1 rinp2 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRINP3 rinp2 rinp3 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRINP4 rinp3 RIP VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch

* input resistor, N side
XRINN1 INN rinn1 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRINN2 rinn1 rinn2 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRINN3 rinn2 rinn3 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRINN4 rinn3 RIN VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch

* feedback resistor, P side
XRFP1 OUTN rfp1 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP2 rfp1 rfp2 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP3 rfp2 rfp3 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP4 rfp3 rfp4 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP5 rfp4 rfp5 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP6 rfp5 rfp6 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP7 rfp6 rfp7 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP8 rfp7 rfp8 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP9 rfp8 rfp9 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP10 rfp9 rfp10 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP11 rfp10 rfp11 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP12 rfp11 rfp12 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP13 rfp12 rfp13 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP14 rfp13 rfp14 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP15 rfp14 rfp15 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP16 rfp15 rfp16 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFP17 rfp16 rfp17 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFTP rfp17 FBP VSS rppd w=5.4u l=2.44u $ trim segment, centres the gain between the slow and fast corners
XCLEADP OUTN FBP cap_cmim w=15.5u l=15.5u $ 0.36 pF lead, cancels the Rf line and input-pair lag

* feedback resistor, N side
XRFN1 OUTP rfn1 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN2 rfn1 rfn2 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN3 rfn2 rfn3 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN4 rfn3 rfn4 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN5 rfn4 rfn5 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN6 rfn5 rfn6 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN7 rfn6 rfn7 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN8 rfn7 rfn8 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN9 rfn8 rfn9 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN10 rfn9 rfn10 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN11 rfn10 rfn11 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN12 rfn11 rfn12 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN13 rfn12 rfn13 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN14 rfn13 rfn14 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN15 rfn14 rfn15 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN16 rfn15 rfn16 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFN17 rfn16 rfn17 VSS rppd w=5.4u l=41.35u $ 2 kOhm unit, 223 um2 for 0.1% mismatch
XRFTN rfn17 FBN VSS rppd w=5.4u l=2.44u $ trim segment, centres the gain between the slow and fast corners
XCLEADN OUTP FBN cap_cmim w=15.5u l=15.5u $ 0.36 pF lead, cancels the Rf line and input-pair lag

* input and feedback switches
XSWITCH VDD VSS SHORT FB_OPEN INP INN RIP RIN SNP SNN FBP FBN herd_switches

* estimated wire loads
XWIRESNP SNP VSS cparasitic c=15f
XWIRESNN SNN VSS cparasitic c=15f
XWIREFBP FBP VSS cparasitic c=10f
XWIREFBN FBN VSS cparasitic c=10f
XWIRERIP RIP VSS cparasitic c=10f
XWIRERIN RIN VSS cparasitic c=10f

.ends herd_feedback
