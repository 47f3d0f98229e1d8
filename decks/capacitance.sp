* capacitance.sp : pin charge over swing, rising and falling
.include {model_file}
.include {cell_netlist}
.temp {temp}
.options {options}

* supplies
vdd  VDD 0 {vdd}
vss  VSS 0 0

* clock and data
vclk {clock_pin} 0 PWL({clock_pwl})
vdat {data_pin} 0 PWL({data_pwl})
{side_sources}

* cell and load
xdut {ports} {cell}
cload {output} 0 {load}f

* stored state
{initial}

.save {probes}
{measures}
.end
