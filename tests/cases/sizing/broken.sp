* Deck with a missing model for the error test
vdrive drive 0 dc 0 ac 1
xmissing drive 0 no_such_subcircuit
.control
set noaskquit
op
echo "sizing: done"
.endc
.end
