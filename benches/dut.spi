.include ../spice/kb_core.spice
.include ../spice/kaybiq.spice
Xdut IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 kaybiq
* Next stage
Cload OUT 0 0.1p
