* bumtbf minimum pulse width of {pulsed} on {cell} at {corner}
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rp=100p
.param e1=100p f1=1n dn=2n p1=3n p2=3.1n p3=3.2n p4=3.3n
.param c0=0 c1=1 c2=0 cp=0 d0=0 d1=1
{async_params}
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* the clock edges at e1 and f1 store d0, and the clock moves to cp and back between p1 and p4
vclk {clock} 0 pwl(0 {{c0*vdd}} {{e1}} {{c0*vdd}} {{e1+rp}} {{c1*vdd}} {{f1}} {{c1*vdd}} {{f1+rp}} {{c2*vdd}} {{p1}} {{c2*vdd}} {{p2}} {{cp*vdd}} {{p3}} {{cp*vdd}} {{p4}} {{c2*vdd}})

* the data moves to d1 at dn
vdata {data} 0 pwl(0 {{d0*vdd}} {{dn}} {{d0*vdd}} {{dn+rp}} {{d1*vdd}})

* clear and preset pins: inactive, or pulsed between p1 and p4
{async_sources}

x1 {ports} {cell}
{loads}
.end
