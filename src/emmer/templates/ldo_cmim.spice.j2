* {{ header }}
* Compensation capacitor, one cap_mim_m3_1 plate of {{ side }} um by {{ side }} um

.subckt ldo_cmim TOP BOT
XC1 TOP BOT sky130_fd_pr__{{ model }} W={{ side }} L={{ side }}
.ends ldo_cmim
