* 4x4 tile: the generator joins each column's plates
.subckt cmim_tile C1_0 C1_1 C1_2 C1_3 C2_0 C2_1 C2_2 C2_3
C1 C1_0 C2_0 cap_cmim w=1.2u l=1.2u
C2 C1_0 C2_0 cap_cmim w=1.2u l=1.2u
C3 C1_0 C2_0 cap_cmim w=1.2u l=1.2u
C4 C1_0 C2_0 cap_cmim w=1.2u l=1.2u
C5 C1_1 C2_1 cap_cmim w=1.2u l=1.2u
C6 C1_1 C2_1 cap_cmim w=1.2u l=1.2u
C7 C1_1 C2_1 cap_cmim w=1.2u l=1.2u
C8 C1_1 C2_1 cap_cmim w=1.2u l=1.2u
C9 C1_2 C2_2 cap_cmim w=1.2u l=1.2u
C10 C1_2 C2_2 cap_cmim w=1.2u l=1.2u
C11 C1_2 C2_2 cap_cmim w=1.2u l=1.2u
C12 C1_2 C2_2 cap_cmim w=1.2u l=1.2u
C13 C1_3 C2_3 cap_cmim w=1.2u l=1.2u
C14 C1_3 C2_3 cap_cmim w=1.2u l=1.2u
C15 C1_3 C2_3 cap_cmim w=1.2u l=1.2u
C16 C1_3 C2_3 cap_cmim w=1.2u l=1.2u
.ends
