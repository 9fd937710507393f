* bumtbf asynchronous {key} by {pin} of {cell} at {corner}
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param ra=100p rp=100p
.param e1=100p f1=1n dr=2n a1=3n
.param d0=1 d1=0 c2=0
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* the clock edge at e1 stores d0, the clock moves to c2 at f1 and the data to d1 at dr
vclk {clock} 0 pwl(0 {off} {{e1}} {off} {{e1+rp}} {on} {{f1}} {on} {{f1+rp}} {{c2*vdd}})
vdata {data} 0 pwl(0 {{d0*vdd}} {{dr}} {{d0*vdd}} {{dr+rp}} {{d1*vdd}})

* {pin} moves to its active level at a1 with the table's transition ra
vasync {pin} 0 pwl(0 {inactive} {{a1}} {inactive} {{a1+ra}} {active})

x1 {ports} {cell}
{loads}
.end
