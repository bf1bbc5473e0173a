* ---------------------------------------------------------------------------
* load_divider.cir  Resistive divider that loads and runs cleanly
* ---------------------------------------------------------------------------
* A deck body for run_deck with header=False, which adds the title and .end.

vsupply  supply  0  1.8
rtop     supply  a  1k
rbottom  a       0  2k

.control
set num_threads=1
op
print v(a)
.endc
