* bumtbf release of {pin} of {cell} at {corner} against the capturing clock edge
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rc=100p rr=100p
.param e2=3n dc=3n
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* the data holds the state that the capturing edge e2 would store
vclk {clock} 0 pwl(0 {off} {{e2}} {off} {{e2+rc}} {on})
vdata {data} 0 {data_level}

* {pin} holds the cell in its {key} state until it is released at dc
vasync {pin} 0 pwl(0 {active} {{dc}} {active} {{dc+rr}} {inactive})

x1 {ports} {cell}
{loads}
.end
