* Resonator envelope decay

.include bench/resonator.spice

* Motional current of about 175 nA, near the regulated gate amplitude
xres XG XD resonator cp=2p istart=175n

.option method=trap
.option num_threads=1

.control
set wr_singlescale
set wr_vecnames
save v(xg)

* Settle one millisecond, then fit 300 cycles at the osc bench's step
tran 92.7n 3.8m 1m 92.7n
wrdata resdecay.txt v(xg)
echo "wrote resdecay.txt"
.endc
.end
