* next stage: passive-mixer switch pair held on by its gate bias
.subckt mixer_load out vdd vss
xsw1 out vdd drain1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9
xsw2 out vdd drain2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.9 ps=12.9
rif1 drain1 vss 20k
cif1 drain1 vss 50f
rif2 drain2 vss 20k
cif2 drain2 vss 50f
.ends mixer_load
.param lg=5.6n ls=0.8n ld=2.2n

* coil dc resistance
* An 0402 coil of a few nH reads about 0.1 ohm, and a gold bond wire of about a millimetre some
* 0.05 ohm, so 0.1 ohm is taken for each. The bias holds for Ls from 0.05 to 1 ohm.
.param lg_rdc=0.1 ls_rdc=0.1 ld_rdc=0.1
