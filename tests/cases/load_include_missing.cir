* ---------------------------------------------------------------------------
* load_include_missing.cir  Include file that does not exist
* ---------------------------------------------------------------------------
* A deck body for run_deck with header=False, which adds the title and .end.

.include $ROOT/tests/cases/missing_block.spice

vsupply  supply  0  1.8
rtop     supply  a  1k
rbottom  a       0  1k

.control
set num_threads=1
op
print v(a)
.endc
