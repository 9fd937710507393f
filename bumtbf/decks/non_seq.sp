* bumtbf release of {clear} and {preset} of {cell} at {corner}, both held active
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rf=100p rc=100p rp=100p
.param e1=100p f1=1n hc=2n hp=3n uc=4n up=4n
.param c2=0 d0=0
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* the clock edge at e1 stores d0, and the clock moves to c2 at f1
vclk {clock} 0 pwl(0 {off} {{e1}} {off} {{e1+rf}} {on} {{f1}} {on} {{f1+rf}} {{c2*vdd}})
vdata {data} 0 dc {{d0*vdd}}

* {clear} is asserted at hc and released at uc with rc, {preset} at hp and up with rp
vclear {clear} 0 pwl(0 {clear_off} {{hc}} {clear_off} {{hc+rf}} {clear_on} {{uc}} {clear_on} {{uc+rc}} {clear_off})
vpreset {preset} 0 pwl(0 {preset_off} {{hp}} {preset_off} {{hp+rf}} {preset_on} {{up}} {preset_on} {{up+rp}} {preset_off})

x1 {ports} {cell}
{loads}
.end
