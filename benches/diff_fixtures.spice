.param lg=8.6n ls=0.8n ld=2.2n

* coil dc resistance, as for the single-ended macro
.param lg_rdc=0.1 ls_rdc=0.1 ld_rdc=0.1
