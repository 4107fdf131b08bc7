* HERD trim DAC

.subckt herd_trim_dac VDD VSS VBP T0 T1 T2 T3 T4 T5 HALF X1P X1N

* Unit current source. Each cell is a stack of six 1.04u segments on VBP, so that it
* keeps the short-channel behaviour of the 1.04u bias diode and follows it over process
* and temperature. Bit k repeats the unit stack 2^k times as fingers (ng = 2^k), and Iu is
* rescaled by the segment width or the number of segments.

* Bit 5 source, 32 Iu
XC5_1 c5_1 VBP VDD VDD sg13_lv_pmos w=9.6u l=1.04u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ 32 units, gm/Id 10 set by VBP
XC5_2 c5_2 VBP c5_1 VDD sg13_lv_pmos w=9.6u l=1.04u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ stack segment, 1.04u as bias diode
XC5_3 c5_3 VBP c5_2 VDD sg13_lv_pmos w=9.6u l=1.04u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ stack segment
XC5_4 c5_4 VBP c5_3 VDD sg13_lv_pmos w=9.6u l=1.04u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ stack segment
XC5_5 c5_5 VBP c5_4 VDD sg13_lv_pmos w=9.6u l=1.04u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ stack segment
XC5_6 tap5 VBP c5_5 VDD sg13_lv_pmos w=9.6u l=1.04u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u $ stack segment, Iu 0.0725 uA per 0.3u finger

* Bit 4 source, 16 Iu
XC4_1 c4_1 VBP VDD VDD sg13_lv_pmos w=4.8u l=1.04u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ 16 units, gm/Id 10 set by VBP
XC4_2 c4_2 VBP c4_1 VDD sg13_lv_pmos w=4.8u l=1.04u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ stack segment
XC4_3 c4_3 VBP c4_2 VDD sg13_lv_pmos w=4.8u l=1.04u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ stack segment
XC4_4 c4_4 VBP c4_3 VDD sg13_lv_pmos w=4.8u l=1.04u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ stack segment
XC4_5 c4_5 VBP c4_4 VDD sg13_lv_pmos w=4.8u l=1.04u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ stack segment
XC4_6 tap4 VBP c4_5 VDD sg13_lv_pmos w=4.8u l=1.04u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ stack segment

* Bit 3 source, 8 Iu
XC3_1 c3_1 VBP VDD VDD sg13_lv_pmos w=2.4u l=1.04u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ 8 units, gm/Id 10 set by VBP
XC3_2 c3_2 VBP c3_1 VDD sg13_lv_pmos w=2.4u l=1.04u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ stack segment
XC3_3 c3_3 VBP c3_2 VDD sg13_lv_pmos w=2.4u l=1.04u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ stack segment
XC3_4 c3_4 VBP c3_3 VDD sg13_lv_pmos w=2.4u l=1.04u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ stack segment
XC3_5 c3_5 VBP c3_4 VDD sg13_lv_pmos w=2.4u l=1.04u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ stack segment
XC3_6 tap3 VBP c3_5 VDD sg13_lv_pmos w=2.4u l=1.04u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ stack segment

* Bit 2 source, 4 Iu
XC2_1 c2_1 VBP VDD VDD sg13_lv_pmos w=1.2u l=1.04u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ 4 units, gm/Id 10 set by VBP
XC2_2 c2_2 VBP c2_1 VDD sg13_lv_pmos w=1.2u l=1.04u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ stack segment
XC2_3 c2_3 VBP c2_2 VDD sg13_lv_pmos w=1.2u l=1.04u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ stack segment
XC2_4 c2_4 VBP c2_3 VDD sg13_lv_pmos w=1.2u l=1.04u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ stack segment
XC2_5 c2_5 VBP c2_4 VDD sg13_lv_pmos w=1.2u l=1.04u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ stack segment
XC2_6 tap2 VBP c2_5 VDD sg13_lv_pmos w=1.2u l=1.04u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u $ stack segment

* Bit 1 source, 2 Iu
XC1_1 c1_1 VBP VDD VDD sg13_lv_pmos w=0.6u l=1.04u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ 2 units, gm/Id 10 set by VBP
XC1_2 c1_2 VBP c1_1 VDD sg13_lv_pmos w=0.6u l=1.04u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ stack segment
XC1_3 c1_3 VBP c1_2 VDD sg13_lv_pmos w=0.6u l=1.04u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ stack segment
XC1_4 c1_4 VBP c1_3 VDD sg13_lv_pmos w=0.6u l=1.04u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ stack segment
XC1_5 c1_5 VBP c1_4 VDD sg13_lv_pmos w=0.6u l=1.04u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ stack segment
XC1_6 tap1 VBP c1_5 VDD sg13_lv_pmos w=0.6u l=1.04u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u $ stack segment

* Bit 0 source, Iu
XC0_1 c0_1 VBP VDD VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit, gm/Id 10 set by VBP
XC0_2 c0_2 VBP c0_1 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XC0_3 c0_3 VBP c0_2 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XC0_4 c0_4 VBP c0_3 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XC0_5 c0_5 VBP c0_4 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XC0_6 tap0 VBP c0_5 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment

* Half-LSB source, Iu
XCH_1 ch_1 VBP VDD VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit, gm/Id 10 set by VBP
XCH_2 ch_2 VBP ch_1 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCH_3 ch_3 VBP ch_2 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCH_4 ch_4 VBP ch_3 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCH_5 ch_5 VBP ch_4 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCH_6 taph VBP ch_5 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment

* Centring source, Iu
* A permanent unit into X1N moves the DAC zero from code 31.5 to code 32, so an amplifier
* with no offset holds mid code and keeps no half-LSB residue after the search.
XCC_1 cc_1 VBP VDD VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unit, gm/Id 10 set by VBP
XCC_2 cc_2 VBP cc_1 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCC_3 cc_3 VBP cc_2 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCC_4 cc_4 VBP cc_3 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCC_5 cc_5 VBP cc_4 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment
XCC_6 tapc VBP cc_5 VDD sg13_lv_pmos w=0.3u l=1.04u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack segment

* Steering switches
* The on switch has its gate at VSS and works as a cascode, so each tap sits about one
* PMOS threshold above VSS and the stack keeps more than 0.5 V with X1P or X1N at 0.45 V.
XP5 X1P t5_n tap5 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ 1 uA/um at 2.3 uA, tap stays low
XN5 X1N t5_p tap5 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ matches XP5
XP4 X1P t4_n tap4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 1 uA/um at 1.16 uA
XN4 X1N t4_p tap4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches XP4
XP3 X1P t3_n tap3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1 uA/um at 0.58 uA
XN3 X1N t3_p tap3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XP3
XP2 X1P t2_n tap2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, 0.29 uA
XN2 X1N t2_p tap2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XP2
XP1 X1P t1_n tap1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, 0.15 uA
XN1 X1N t1_p tap1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XP1
XP0 X1P t0_n tap0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum, 0.07 uA
XN0 X1N t0_p tap0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XP0
XNH X1N half_n taph VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half cell into X1N, HALF high
XDH VSS half_p taph VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half cell dump, HALF low
XPC X1N VSS tapc VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ centring cell cascode, always on

* Code inverters
XA5N t5_n T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XA5P t5_n T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XB5N t5_p t5_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XB5P t5_p t5_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XA4N t4_n T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XA4P t4_n T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XB4N t4_p t4_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XB4P t4_p t4_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XA3N t3_n T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XA3P t3_n T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XB3N t3_p t3_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XB3P t3_p t3_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XA2N t2_n T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XA2P t2_n T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XB2N t2_p t2_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XB2P t2_p t2_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XA1N t1_n T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XA1P t1_n T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XB1N t1_p t1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XB1P t1_p t1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XA0N t0_n T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XA0P t0_n T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XB0N t0_p t0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XB0P t0_p t0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility

* HALF inverters
XAHN half_n HALF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XAHP half_n HALF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XBHN half_p half_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static logic, minimum size
XBHP half_p half_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility

.ends herd_trim_dac
