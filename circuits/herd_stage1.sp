* HERD first stage

.subckt herd_stage1 VDD VSS INP INN X1P X1N VBP VBN CMG

* tail source
XMTAIL TAIL VBP VDD VDD sg13_lv_pmos w=60u l=1.04u ng=30 as=10.54p ad=10.2p ps=73.78u pd=70.2u $ 30 VBP units, 75 uA

* degenerated input pair
* The pair's bulk is tied to the tail node. This lowers |Vt| by the body effect and gives
* the tail more headroom at 1.08 V and -40 C.
XRDEGP TAIL SP VSS rppd w=2u l=5.15u $ 700 Ohm, gm1 x Rdeg = 0.5
XRDEGN TAIL SN VSS rppd w=2u l=5.15u $ 700 Ohm, gm1 x Rdeg = 0.5
XMINP X1P INP SP TAIL sg13_lv_pmos w=204u l=1.04u ng=8 as=43.35p ad=34.68p ps=258.4u pd=206.7u $ gm/Id 19 for gm1 0.71 mS at 37 uA, 8 Lmin for output resistance
XMINN X1N INN SN TAIL sg13_lv_pmos w=204u l=1.04u ng=8 as=43.35p ad=34.68p ps=258.4u pd=206.7u $ gm/Id 19 for gm1 0.71 mS at 37 uA, 8 Lmin for output resistance

* fixed share of the loads
XMLOADP X1P VBN VSS VSS sg13_lv_nmos w=37.7u l=8u ng=10 as=7.691p ad=6.409p ps=49.32u pd=41.1u $ 27 uA, L = 8 um for A0
XMLOADN X1N VBN VSS VSS sg13_lv_nmos w=37.7u l=8u ng=10 as=7.691p ad=6.409p ps=49.32u pd=41.1u $ 27 uA, L = 8 um for A0

* CMFB share of the loads
XMCMP X1P CMG VSS VSS sg13_lv_nmos w=8.75u l=4u ng=5 as=1.785p ad=1.785p ps=12.54u pd=12.54u $ 12 uA, 30% of the load
XMCMN X1N CMG VSS VSS sg13_lv_nmos w=8.75u l=4u ng=5 as=1.785p ad=1.785p ps=12.54u pd=12.54u $ 12 uA, 30% of the load

.ends herd_stage1
