* {{ header }}
* Pass device, {{ fingers }} fingers of {{ finger_w }} um, L = {{ l }} um

* m repeats the finger, and mult gives the kit's mismatch model the same count
.subckt ldo_pass VIN VOUT GATE
XMp VOUT GATE VIN VIN sky130_fd_pr__{{ model }} W={{ finger_w }} L={{ l }} mult={{ fingers }} m={{ fingers }}
.ends ldo_pass
