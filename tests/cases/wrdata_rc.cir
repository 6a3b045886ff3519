* Ugaro wrdata fixture, RC low-pass
* =============================================================================
* wrdata_rc.cir    RC low-pass fixture for the wrdata reader
* =============================================================================
* Run from tests/cases with: ngspice -b wrdata_rc.cir
* The corner is at 1 / (2 pi R C) = 159.155 kHz.

V1  in   0  dc 0 ac 1
R1  in   out  1k
C1  out  0    1n

.control
set num_threads=1
set wr_vecnames
ac dec 2 10k 1meg

* Own scale column before each vector
wrdata wrdata_rc_multi.txt v(out) vdb(out)

* One scale column for all vectors
set wr_singlescale
wrdata wrdata_rc_single.txt v(out) vdb(out)
.endc

.end
