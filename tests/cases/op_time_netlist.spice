* two cells as signoff writes them, the array extracted
.subckt valsink_ea inp inn out vdd vss
R1 inp out 1k
.ends valsink_ea

.subckt valsink_array gate vcasc sd rd led1 led2 vdd vss
M0 led1 gate vss vss sg13_hv_nmos w=100u l=1u
M1 led2 gate vss vss sg13_hv_nmos w=100u l=1u
.ends

.subckt valsink_array_tile a b
R1 a b 1
.ends valsink_array_tile
