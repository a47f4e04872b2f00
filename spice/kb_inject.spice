.subckt kb_inject IBT IN TSTX TSTXB VDD VSS

* STEERING SWITCHES
* PMOS pass IN (0.8 to 1.2 V) with the gate at VSS, where an NMOS would need a gate above VDD.
XSIN IBT TSTXB IN VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; IN path, l=0.5u and narrow for a low off leak into IN
XSDD IBT TSTX VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; dump path, same size so IBT moves little
XCP1 IBT VSS cparasitic c=3f

.ends kb_inject
