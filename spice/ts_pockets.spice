* ==============================================================================
* ts_pockets.spice  -  p-well to deep n-well junctions of the drawn core
* ==============================================================================

* Magic extracts the isolated p-wells of ts_sense as capacitance only, so the
* junction of each pocket into its deep n-well (at wb) is placed here, beside
* ts_sense and outside the drawn cell. Areas in um2, perimeters in um.
* The figures are those that the layout script prints (make layout), the same
* in the upper row and in the lower row, which is the upper turned 180 degrees.

* The kit's subcircuit sky130_fd_pr__model__parasitic__diode_pw2dn carries a
* series resistance of 0.9 nohm um2, which leaves microamps of rounding error
* at these nodes and a false operating point. Its twin without the resistor
* (the kit's pw2dn_noresistor model, loaded by the sign-off configuration)
* is used instead, with its junction capacitance scaled by the combined
* models' p-well to deep n-well corner factor.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

.subckt ts_pockets wb n1 n2 ptat
dupper_n1    n1    wb   sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor  area=467.39  pj=171.24
dlower_n1    n1    wb   sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor  area=467.39  pj=171.24
dupper_n2    n2    wb   sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor  area=386.88  pj=143.76
dlower_n2    n2    wb   sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor  area=386.88  pj=143.76
dupper_ptat  ptat  wb   sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor  area=224.91  pj=88.48
dlower_ptat  ptat  wb   sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor  area=224.91  pj=88.48
.ends ts_pockets
