* One unit capacitor, as the schematic draws it
.subckt cmim_unit C1 C2
C1 C1 C2 cap_cmim w=1.2u l=1.2u
.ends
