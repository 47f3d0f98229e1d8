* path.sp : transistor-level pipeline of a mapped design
.include {model_file}
{cell_netlists}
.temp {temp}
.options {options}

* supplies
vdd  VDD 0 {vdd}
vss  VSS 0 0

* clock and primary inputs
{sources}

* instances
{instances}

* output loads
{loads}

.save {probes}
.end
