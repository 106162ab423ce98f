* RC step: tests/test_04_fail_closed.py's ngspice output (wrdata as every obtick bench writes it)
Vin in 0 PWL(0 0 10p 0 20p 1.2)
R1 in out 1k
C1 out 0 20f
.options method=gear reltol=1e-4
.tran 1p 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata out.dat v(in) v(out)
quit
.endc
.end
