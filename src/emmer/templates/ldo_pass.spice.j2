* {{ header }}
* Pass device, {{ fingers }} fingers of {{ finger_w }} um, L = {{ l }} um

.subckt ldo_pass VIN VOUT GATE
XMp VOUT GATE VIN VIN sky130_fd_pr__{{ model }} W={{ finger_w }} L={{ l }} m={{ fingers }}
.ends ldo_pass
