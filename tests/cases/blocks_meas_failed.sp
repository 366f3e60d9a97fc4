* measure that cannot succeed (tnever): the log tests/cases/blocks_meas_failed.log came from this deck
V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
R1 a 0 1k
.tran 0.1n 10n
.meas tran tup WHEN v(a)=0.5 RISE=1
.meas tran tnever WHEN v(a)=2 RISE=1
.meas tran vmax MAX v(a)
.end
