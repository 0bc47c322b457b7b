* a stand-in for the mantissa comparator, for runs whose samples are stubbed
.subckt mant_comp VINT VLOW DIS BEGIN_MANT RESET IB VDD VSS
MM1 DIS VINT VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
