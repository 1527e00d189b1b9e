* supply ramp with a corner every 10 ns, which keeps the time step short while every device is
* near threshold; over one 50 ns segment the step grew to 6 ns, and at reltol 3e-4 ss_cold
* then stopped at 18 ns with a time step too small
vsupply VDD_SOURCE 0 pwl(0 0 10n {vdd*0.2} 20n {vdd*0.4} 30n {vdd*0.6} 40n {vdd*0.8} 50n {vdd})
vbench VDD_BENCH 0 pwl(0 0 10n {vdd*0.2} 20n {vdd*0.4} 30n {vdd*0.6} 40n {vdd*0.8} 50n {vdd})
