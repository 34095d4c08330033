v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
T {IN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUT dir=out}
T {OUT} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
T {VDD} -75 74 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
T {VSS} -75 114 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=EN dir=in}
T {EN} -75 154 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
