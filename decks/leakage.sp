* leakage.sp : supply current in one static state
.include {model_file}
.include {cell_netlist}
.temp {temp}
.options {solver}

* supplies
vdd  VDD 0 {vdd}
vss  VSS 0 0

* inputs held
vclk {clock_pin} 0 {clock_level}
vdat {data_pin} 0 {data_level}
{side_sources}

* cell and load
xdut {ports} {cell}
cload {output} 0 {load}f
.end
