* HERD calibration comparator

.subckt herd_comparator VDD VSS INP INN CLK OUT

* Clock buffer
XK1N clk_n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on STROBE
XK1P clk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XK2N clk_p clk_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives tail and precharge gates
XK2P clk_p clk_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives tail and precharge gates

* StrongARM latch
XTAIL tail clk_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked tail, off while CLK is low
XINP drain_p INP tail VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1 um2 for 5 mV pair sigma, about 10 fF
XINN drain_n INN tail VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ matches XINP
XLNP latch_p latch_n drain_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerative pair, fast
XLNN latch_n latch_p drain_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XLNP
XLPP latch_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerative pair, fast
XLPN latch_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XLPP

* Precharge to VDD
* The input-pair drains are reset as well, so that no charge from the last decision
* remains and a reversed input is read without memory.
XRLP latch_p clk_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset switch, 1 us phase
XRLN latch_n clk_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset switch, 1 us phase
XRDP drain_p clk_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset switch, 1 us phase
XRDN drain_n clk_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset switch, 1 us phase

* Latch output inverters
* Drive the SR latch through inverters. A latch on the StrongARM outputs loads them
* unequally by its held state and pulls small decisions toward the last result.
XIPN set latch_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load on latch node
XIPP set latch_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XINN2 reset latch_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XIPN
XINP2 reset latch_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XIPP

* SR latch
XSNA hold_n set VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NOR pull-down
XSNB hold_n hold_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NOR pull-down
XSPA set_mid set VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2x width for series stack
XSPB hold_n hold_p set_mid VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2x width for series stack
XRNA hold_p reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NOR pull-down
XRNB hold_p hold_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NOR pull-down
XRPA reset_mid reset VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2x width for series stack
XRPB hold_p hold_n reset_mid VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2x width for series stack

* Output buffer
XON OUT hold_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives COMP net
XOP OUT hold_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives COMP net

.ends herd_comparator
