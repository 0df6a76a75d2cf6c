* Supply current in steady oscillation

.param code=16 cp=2p ibias=20n vref=80m pden=0 dvdd=0
.include bench/harness.spice
.include bench/resonator.spice
.include bench/start.spice

.param astart={start_law}
.param ampere_per_volt={6.78e5*(cp+1.2p)}
xres XG XD resonator cp={cp} istart={ampere_per_volt*astart}

.option method=trap
.option num_threads=1
* KLU solves the extracted macro about a third faster than the default sparse solver, with the
* same figures to the tolerance
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(xg) i(vsup)

* Start at the balance, settle the regulator for 1 ms, then record 54 cycles
tran 92.7n 1.5m 1m 92.7n
wrdata idd.txt v(xg) i(vsup)
echo "steady run done"
.endc
.end
