* bumtbf capture of {cell} at {corner}, data against the capturing clock edge
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rc=100p rd=100p rp=100p
.param d0=0 d1=0 d2=1
.param e1=100p f1=1n dp=2n e2=3n dc=3n
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* e1 stores d0, the data moves to d1 at dp and to d2 at dc, near the capturing edge e2
vclk {clock} 0 pwl(0 {off} {{e1}} {off} {{e1+rp}} {on} {{f1}} {on} {{f1+rp}} {off} {{e2}} {off} {{e2+rc}} {on})
vdata {data} 0 pwl(0 {{d0*vdd}} {{dp}} {{d0*vdd}} {{dp+rd}} {{d1*vdd}} {{dc}} {{d1*vdd}} {{dc+rd}} {{d2*vdd}})

x1 {ports} {cell}
{loads}
.end
