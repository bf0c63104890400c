* {{ header }}
* Regulator: class-AB error amplifier, current amplifiers B1 = {{ b1 }} and B2 = {{ b2 }}, pass device and sink
{% macro mos(name, drain, gate, source) -%}
{% set d = devices[name] -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ "VIN" if d.model.startswith("pfet") else "VSS" }} sky130_fd_pr__{{ d.model }} W={{ d.w }} L={{ d.l }} mult={{ d.fingers }} m={{ d.fingers }}
{%- endmacro %}

.subckt ldo VIN VSS VREF VFB VOUT IBIAS

* Bias: IBIAS sets NB, M24 and M25 set PB, M11 to M12 and M34 to M33 the cascode gates
{{ mos("M23", "IBIAS", "IBIAS", "VSS") }}
{{ mos("M24", "PB", "IBIAS", "VSS") }}
{{ mos("M25", "PB", "PB", "VIN") }}
{{ mos("M11", "VCN", "PB", "VIN") }}
{{ mos("M12", "VCN", "VCN", "VSS") }}
{{ mos("M34", "VCP", "IBIAS", "VSS") }}
{{ mos("M33", "VCP", "VCP", "VIN") }}

* Class-AB input: flipped followers M3 and M4 with shunts M5 and M6 set the pair sources
{{ mos("M7", "D3", "PB", "VIN") }}
{{ mos("M8", "D4", "PB", "VIN") }}
{{ mos("M3", "D3", "VFB", "X1") }}
{{ mos("M4", "D4", "VREF", "X2") }}
{{ mos("M5", "X1", "D3", "VSS") }}
{{ mos("M6", "X2", "D4", "VSS") }}
{{ mos("M1", "D1", "VREF", "X1") }}
{{ mos("M2", "D2", "VFB", "X2") }}

* Loads of the pair, low-voltage cascode
{{ mos("M9", "D1", "VCP", "S17") }}
{{ mos("M17", "S17", "D1", "VIN") }}
{{ mos("M10", "D2", "VCP", "S18") }}
{{ mos("M18", "S18", "D2", "VIN") }}

* I_D1 / 2 into the second current amplifier, which pulls GATE down by B2
{{ mos("M13", "S13", "D1", "VIN") }}
{{ mos("M14", "N16", "VCP", "S13") }}
{{ mos("M15", "N16", "VCN", "S16") }}
{{ mos("M16", "S16", "N16", "VSS") }}
{{ mos("M22", "S22", "N16", "VSS") }}
{{ mos("M21", "GATE", "VCN", "S22") }}

* I_D2 pulls GATE up by B2 / 2
{{ mos("M19", "S19", "D2", "VIN") }}
{{ mos("M20", "GATE", "VCP", "S19") }}

* First current amplifier, input at CA, output into N16 with its DC current taken off by M31
{{ mos("M26", "S26", "CA", "VIN") }}
{{ mos("M27", "CA", "VCP", "S26") }}
{{ mos("M35", "CA", "VCN", "C28") }}
{{ mos("M28", "C28", "IBIAS", "VSS") }}
{{ mos("M29", "S29", "CA", "VIN") }}
{{ mos("M30", "N16", "VCP", "S29") }}
{{ mos("M36", "N16", "VCN", "C31") }}
{{ mos("M31", "C31", "IBIAS", "VSS") }}

* Power stage: pass device, and the minimum load M32 on the gate of M6
XMp VOUT GATE VIN VIN sky130_fd_pr__{{ mp.model }} W={{ mp.finger_w }} L={{ mp.l }} mult={{ mp.fingers }} m={{ mp.fingers }}
{{ mos("M32", "VOUT", "D4", "VSS") }}

* Compensation, top plate first
XCCA CA VOUT sky130_fd_pr__{{ caps.C_CA.model }} W={{ caps.C_CA.side }} L={{ caps.C_CA.side }}
XCSM GATE VOUT sky130_fd_pr__{{ caps.C_SM.model }} W={{ caps.C_SM.side }} L={{ caps.C_SM.side }}
.ends ldo
