* a core stand-in with no DC solution, written here: a diode whose model cannot converge at the output
.subckt no_op_diode A B
d1 A B dno_op
.model dno_op d(is=1e-300 n=0.001)
.ends
