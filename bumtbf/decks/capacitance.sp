* bumtbf input capacitance of {pin} on {cell} at {corner}
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rp=100p t1=1n t2=3n
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* the pin rises at t1 and falls at t2; charge is taken from its source current
vpin {pin} 0 pwl(0 0 {{t1}} 0 {{t1+rp}} {{vdd}} {{t2}} {{vdd}} {{t2+rp}} 0)

x1 {ports} {cell}
{loads}
.end
