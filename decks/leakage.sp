* leakage.sp : supply current in one static state
.include {model_file}
.include {cell_netlist}
.temp {temp}
.options {options}

* supplies
vdd  VDD 0 {vdd}
vss  VSS 0 0

* inputs held
vclk {clock_pin} 0 {clock_level}
vdat {data_pin} 0 {data_level}
{side_sources}

* merged cell
xdut {ports} {cell}

* storage node forced through 10**v(ctl) ohm
vforce forced 0 {forced_level}
vctl   ctl    0 {release_start}
bforce {forced_node} forced I = v({forced_node}, forced) * pow(10, -v(ctl))

.dc vctl {release_start} {release_stop} {release_step}
.end
