* ==============================================================================
* ts_sense.spice  -  current reference and sensing core
* ==============================================================================

.subckt ts_sense vdd vss vbp g1 n1 ptat
xbias vdd vss vbp             ts_bias
xcore vdd vss vbp g1 n1 ptat  ts_core
.ends ts_sense
