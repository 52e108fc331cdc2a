wrdata case for measure tests
va a 0 sin(0.9 0.5 1g)
vb b 0 pulse(0 1.8 0.2n 50p 50p 0.4n 1n)
vdd d 0 dc 1.8
ra a 0 1k
rb b 0 1k
rd d 0 1.8k
isink d 0 pulse(0 1m 0.2n 50p 50p 0.4n 1n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2n 0 50p
wrdata sources_tran.txt v(a) v(b) i(vdd)
.endc
.end
