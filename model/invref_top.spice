* invref top level with the Verilog-A model in place of the circuit, parameters from a .param line
.subckt invref vdd vss vin vfb vout en test sel atest
ncore vin vfb vout vss invref_core
* route loads of the top level on the pins, as in circuits/invref.spice
cvout vout vss 2f
cvfb vfb vss 10f
cvin vin vss 3f
.ends invref

.model invref_core invref_model gm1={gm1} go1={go1} c1={c1} gm3={gm3} c3={c3} nvt3={nvt3} cc={cc} rz={rz}
+ cgd={cgd} gm6={gm6} go2={go2} c2={c2} cin={cin} cpair={cpair} i5={i5} i7={i7} nvt6={nvt6}
+ vx1={vx1} vout={vout}
