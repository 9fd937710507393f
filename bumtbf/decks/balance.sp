* bumtbf balance point of the master latch of {cell} at {corner}
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option {options} reltol={reltol} abstol={abstol} vntol={vntol}

.param vdd={vdd}
.param vf={half} t0=10p
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* clock at the level where the master latch holds, data low
vclk {clock} 0 {hold}
vdata {data} 0 {low}

* {forced} is held at vf through an ideal switch that opens at t0
vforce force 0 {{vf}}
vrelease release 0 pwl(0 1 {{t0}} 1 {{t0+1f}} 0)
sforce force x1.{forced} release 0 ideal_switch
.model ideal_switch sw vt=0.5 vh=0 ron=1m roff=1e15

x1 {ports} {cell}
{loads}
.end
