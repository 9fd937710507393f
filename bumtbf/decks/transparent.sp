* bumtbf transparent delay of {cell} at {corner}, data to output with the enable open
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rd=100p t1=100p t2=3n
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* enable held open, the data rises at t1 and falls at t2
vclk {clock} 0 {open}
vdata {data} 0 pwl(0 {low} {{t1}} {low} {{t1+rd}} {high} {{t2}} {high} {{t2+rd}} {low})

x1 {ports} {cell}
{loads}
.end
