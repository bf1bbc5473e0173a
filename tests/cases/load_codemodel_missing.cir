* ---------------------------------------------------------------------------
* load_codemodel_missing.cir  Code model library that does not exist
* ---------------------------------------------------------------------------
* A deck body for run_deck with header=False, which adds the title and .end.
* ngspice reports the library and exits with status 0.

.control
codemodel $ROOT/tests/cases/missing_library.cm
.endc

vsupply  supply  0  1.8
rtop     supply  a  1k
rbottom  a       0  1k

.control
set num_threads=1
op
print v(a)
.endc
