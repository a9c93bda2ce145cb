* ------------------------------------------------------------------
* level_shifter.sp  static 1.2 V to 2.5 V code level shifter
* ------------------------------------------------------------------
.subckt level_shifter in out outb vdd vcc vss

* input inverter
xmi1  inb   in    vss   vss  sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmi2  inb   in    vdd   vdd  sg13_hv_pmos w=2u   l=0.4u  as=0.68p ad=0.68p ps=4.7u pd=4.7u

* pull-down pair
xmn1  outb  in    vss   vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u   $ wins over the pull-up at 1.14 V, 105 C
xmn2  out   inb   vss   vss  sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* cross-coupled pull-up
xmp1  outb  out   vcc   vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmp2  out   outb  vcc   vcc  sg13_hv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.7u pd=1.7u
.ends
