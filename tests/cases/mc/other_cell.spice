* a cell that is not the mantissa comparator
.subckt dis_source IB OUT DIS VDD VSS
MM1 IB IB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=2
.ends
