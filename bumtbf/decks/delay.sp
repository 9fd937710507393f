* bumtbf launching delay of {cell} at {corner}
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temperature}
.option reltol={reltol} {options}

.param vdd={vdd}
.param rc=100p rd=100p rp=100p
.param e1=100p f1=1n dr=2n e2=3n f2=4n df=5n e3=6n
{load_params}

* supplies and side pins
vdd VDD 0 {{vdd}}
{side_sources}

* precondition edge e1, then the data level flips before each measured edge e2 and e3;
* only the measured edges have the table's transition rc
vclk {clock} 0 pwl(0 {off} {{e1}} {off} {{e1+rp}} {on} {{f1}} {on} {{f1+rp}} {off} {{e2}} {off} {{e2+rc}} {on} {{f2}} {on} {{f2+rp}} {off} {{e3}} {off} {{e3+rc}} {on})
vdata {data} 0 pwl(0 {low} {{dr}} {low} {{dr+rd}} {high} {{df}} {high} {{df+rd}} {low})

x1 {ports} {cell}
{loads}
.end
