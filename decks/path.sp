* path.sp : transistor-level pipeline of a mapped design
.include {model_file}
{cell_netlists}
.temp {temp}
.options {options}

* supplies
* The supply ramps up from zero, so the operating point is the trivial one. With three
* flip-flops held by their slave latches, the operating point of the full supply failed to
* converge at ff, and every register is set by the synchronising edges anyway.
vdd  VDD 0 PWL(0 0 {supply_ramp} {vdd})
vss  VSS 0 0

* clock and primary inputs
{sources}

* instances
{instances}

* output loads
{loads}

.save {probes}
.end
