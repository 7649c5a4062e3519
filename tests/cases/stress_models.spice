* two bins of each kit FET, in the kit's format, for the stress tests
.model nshort_model.1 nmos
+ lmin = 1.0e-06 lmax = 2.0e-06 wmin = 4.2e-07 wmax = 5.0e-06
+ saref = 3e-06 sbref = 3e-06
.model nshort_model.2 nmos
+ lmin = 2.0e-06 lmax = 3.0e-06 wmin = 4.2e-07 wmax = 5.0e-06
+ saref = 2.75e-06 sbref = 2.74e-06
.model pshort_model.1 pmos
+ lmin = 1.0e-06 lmax = 2.0e-06 wmin = 4.2e-07 wmax = 5.0e-06
+ saref = 1.75e-06 sbref = 1.74e-06
