v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* decap.sym    Active decap, inverter amplifier on the quiet supply
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -120 -20 -80 -20 {}
L 7 0 -100 0 -60 {}
L 7 0 60 0 100 {}
L 7 40 60 40 100 {}
L 7 -120 20 -80 20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RAIL dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDQ dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSSQ dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=EN dir=in}
T {RAIL} -75 -30 0 0 0.2 0.2 {}
T {VDDQ} 5 -55 0 0 0.2 0.2 {}
T {VSSQ} -30 35 0 0 0.2 0.2 {}
T {VSS} 45 35 0 0 0.2 0.2 {}
T {EN} -75 10 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
