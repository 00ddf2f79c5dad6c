* EPTSPC_X1 in the form that Magic extracts it, with a few of its capacitors, written for the tests of the reduced load
.subckt PGEN_DE CLK P VDD VSS
X0 P CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u
.ends PGEN_DE
.subckt EPTSPC_X1 D P Q VDD VSS
X0 n2 x VSS VSS sg13_lv_nmos ad=95.2f pd=0.9u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X1 VSS D db VSS sg13_lv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X2 Q y VDD VDD sg13_lv_pmos ad=0.266p pd=2.07u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X3 y P n2 VSS sg13_lv_nmos ad=0.1904p pd=1.8u as=95.2f ps=0.9u w=0.56u l=0.13u pre_layout=0
X4 y x VDD VDD sg13_lv_pmos ad=0.4536p pd=2.74u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X5 x P n1 VSS sg13_lv_nmos ad=0.1904p pd=1.8u
+ as=95.2f ps=0.9u w=0.56u l=0.13u pre_layout=0
X6 n1 db VSS VSS sg13_lv_nmos ad=95.2f pd=0.9u as=0.1064p ps=0.94u w=0.56u l=0.13u pre_layout=0
X7 VDD D db VDD sg13_lv_pmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X8 Q y VSS VSS sg13_lv_nmos ad=0.1995p pd=1.79u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
X9 x db VDD VDD sg13_lv_pmos ad=0.4536p pd=2.74u as=0.1064p ps=0.94u w=0.56u l=0.13u pre_layout=0
Cw0 D P 1.1e-17
Cw7 P Q 5.4e-18
Cw8 P VDD 1.7e-17
Cw11 P VSS 1.5e-16
Cw12 P db 4.5e-17
Cw13 P n2 2.7e-18
Cw14 P x 4.6e-16
Cw15 P y 2.4e-17
Cw20 Q y 1.1e-16
Cw23 VDD VSS 2.8e-16
Cw32 VSS n1 8.9e-18
Cw38 db n1 1.7e-18
Cw40 n1 x 3.8e-18
Cw42 n2 y 3.7e-18
.ends EPTSPC_X1
