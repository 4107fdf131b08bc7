* HERD feedback and input switches

.subckt herd_switches VDD VSS SHORT FB_OPEN INP INN RIP RIN SNP SNN FBP FBN

* Input short
XSHORT INP short_p INN VSS sg13_lv_nmos w=96u l=0.13u ng=32 as=19.14p ad=18.24p ps=114.8u pd=108.2u $ 10 Ohm at 0.2 V, so a full-scale source leaves about 1 mV at the pins

* Always-on input devices
* Each is four SW_FB fingers wide at the same finger width, so that its Ron stays exactly
* a quarter of SW_FB and the gain ratio is unchanged over corners.
XRINP RIP VDD SNP VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 4x SW_FB, 76 Ohm at 0.28 V
XRINN RIN VDD SNN VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 4x SW_FB, 76 Ohm at 0.28 V

* Feedback switches with dummies
* The dummies are half size with drain and source shorted, and are driven in antiphase
* to absorb the channel charge of SW_FB at each edge.
XFBP FBP fb_on SNP VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 302 Ohm at 0.28 V, in series with 34 kOhm
XFBN FBN fb_on SNN VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 302 Ohm at 0.28 V, in series with 34 kOhm
XDFP SNP fb_off SNP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy, summing side
XDRP FBP fb_off FBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy, feedback side
XDFN SNN fb_off SNN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy, summing side
XDRN FBN fb_off FBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy, feedback side

* Summing-node short
XSUM SNP fb_off SNN VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 150 Ohm against 2 x 8 kOhm leaves about 1% of the pin residue

* SHORT buffer
XS1N short_n SHORT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage, minimum size
XS1P short_n SHORT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x NMOS width for mobility
XS2N short_p short_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the 96u gate
XS2P short_p short_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 96u gate

* FB_OPEN buffer
XF1N fb_on FB_OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two 4u gates
XF1P fb_on FB_OPEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two 4u gates
XF2N fb_off fb_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives dummies and SW_SUM
XF2P fb_off fb_on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives dummies and SW_SUM

.ends herd_switches
