* ---------------------------------------------------------------------------
* load_model_missing.cir  Device naming a model that is not defined
* ---------------------------------------------------------------------------
* A deck body for run_deck with header=False, which adds the title and .end.

vsupply  supply  0  1.8
rfeed    supply  a  1k
dclamp   a       0  nokit_diode

.control
set num_threads=1
op
print v(a)
.endc
