* supply ramp with a corner every 0.5 ns for every macro-level bench. each corner is a breakpoint,
* which keeps the time step short while the 256 cells resolve together as the source line is
* grounded between 25 and 45 ns; with corners every 10 ns two of five mismatch samples of the macro
* bench at tt, the access bench at ss_cold and one of 30 standby samples at ff_hot with the 32 um
* footer stopped there with a time step too small
vsupply VDD_SOURCE 0 pwl(0 0
+ 0.5n {vdd*0.01} 1n {vdd*0.02} 1.5n {vdd*0.03} 2n {vdd*0.04} 2.5n {vdd*0.05} 3n {vdd*0.06} 3.5n {vdd*0.07} 4n {vdd*0.08} 4.5n {vdd*0.09} 5n {vdd*0.10}
+ 5.5n {vdd*0.11} 6n {vdd*0.12} 6.5n {vdd*0.13} 7n {vdd*0.14} 7.5n {vdd*0.15} 8n {vdd*0.16} 8.5n {vdd*0.17} 9n {vdd*0.18} 9.5n {vdd*0.19} 10n {vdd*0.20}
+ 10.5n {vdd*0.21} 11n {vdd*0.22} 11.5n {vdd*0.23} 12n {vdd*0.24} 12.5n {vdd*0.25} 13n {vdd*0.26} 13.5n {vdd*0.27} 14n {vdd*0.28} 14.5n {vdd*0.29} 15n {vdd*0.30}
+ 15.5n {vdd*0.31} 16n {vdd*0.32} 16.5n {vdd*0.33} 17n {vdd*0.34} 17.5n {vdd*0.35} 18n {vdd*0.36} 18.5n {vdd*0.37} 19n {vdd*0.38} 19.5n {vdd*0.39} 20n {vdd*0.40}
+ 20.5n {vdd*0.41} 21n {vdd*0.42} 21.5n {vdd*0.43} 22n {vdd*0.44} 22.5n {vdd*0.45} 23n {vdd*0.46} 23.5n {vdd*0.47} 24n {vdd*0.48} 24.5n {vdd*0.49} 25n {vdd*0.50}
+ 25.5n {vdd*0.51} 26n {vdd*0.52} 26.5n {vdd*0.53} 27n {vdd*0.54} 27.5n {vdd*0.55} 28n {vdd*0.56} 28.5n {vdd*0.57} 29n {vdd*0.58} 29.5n {vdd*0.59} 30n {vdd*0.60}
+ 30.5n {vdd*0.61} 31n {vdd*0.62} 31.5n {vdd*0.63} 32n {vdd*0.64} 32.5n {vdd*0.65} 33n {vdd*0.66} 33.5n {vdd*0.67} 34n {vdd*0.68} 34.5n {vdd*0.69} 35n {vdd*0.70}
+ 35.5n {vdd*0.71} 36n {vdd*0.72} 36.5n {vdd*0.73} 37n {vdd*0.74} 37.5n {vdd*0.75} 38n {vdd*0.76} 38.5n {vdd*0.77} 39n {vdd*0.78} 39.5n {vdd*0.79} 40n {vdd*0.80}
+ 40.5n {vdd*0.81} 41n {vdd*0.82} 41.5n {vdd*0.83} 42n {vdd*0.84} 42.5n {vdd*0.85} 43n {vdd*0.86} 43.5n {vdd*0.87} 44n {vdd*0.88} 44.5n {vdd*0.89} 45n {vdd*0.90}
+ 45.5n {vdd*0.91} 46n {vdd*0.92} 46.5n {vdd*0.93} 47n {vdd*0.94} 47.5n {vdd*0.95} 48n {vdd*0.96} 48.5n {vdd*0.97} 49n {vdd*0.98} 49.5n {vdd*0.99} 50n {vdd*1.00})
vbench VDD_BENCH 0 pwl(0 0
+ 0.5n {vdd*0.01} 1n {vdd*0.02} 1.5n {vdd*0.03} 2n {vdd*0.04} 2.5n {vdd*0.05} 3n {vdd*0.06} 3.5n {vdd*0.07} 4n {vdd*0.08} 4.5n {vdd*0.09} 5n {vdd*0.10}
+ 5.5n {vdd*0.11} 6n {vdd*0.12} 6.5n {vdd*0.13} 7n {vdd*0.14} 7.5n {vdd*0.15} 8n {vdd*0.16} 8.5n {vdd*0.17} 9n {vdd*0.18} 9.5n {vdd*0.19} 10n {vdd*0.20}
+ 10.5n {vdd*0.21} 11n {vdd*0.22} 11.5n {vdd*0.23} 12n {vdd*0.24} 12.5n {vdd*0.25} 13n {vdd*0.26} 13.5n {vdd*0.27} 14n {vdd*0.28} 14.5n {vdd*0.29} 15n {vdd*0.30}
+ 15.5n {vdd*0.31} 16n {vdd*0.32} 16.5n {vdd*0.33} 17n {vdd*0.34} 17.5n {vdd*0.35} 18n {vdd*0.36} 18.5n {vdd*0.37} 19n {vdd*0.38} 19.5n {vdd*0.39} 20n {vdd*0.40}
+ 20.5n {vdd*0.41} 21n {vdd*0.42} 21.5n {vdd*0.43} 22n {vdd*0.44} 22.5n {vdd*0.45} 23n {vdd*0.46} 23.5n {vdd*0.47} 24n {vdd*0.48} 24.5n {vdd*0.49} 25n {vdd*0.50}
+ 25.5n {vdd*0.51} 26n {vdd*0.52} 26.5n {vdd*0.53} 27n {vdd*0.54} 27.5n {vdd*0.55} 28n {vdd*0.56} 28.5n {vdd*0.57} 29n {vdd*0.58} 29.5n {vdd*0.59} 30n {vdd*0.60}
+ 30.5n {vdd*0.61} 31n {vdd*0.62} 31.5n {vdd*0.63} 32n {vdd*0.64} 32.5n {vdd*0.65} 33n {vdd*0.66} 33.5n {vdd*0.67} 34n {vdd*0.68} 34.5n {vdd*0.69} 35n {vdd*0.70}
+ 35.5n {vdd*0.71} 36n {vdd*0.72} 36.5n {vdd*0.73} 37n {vdd*0.74} 37.5n {vdd*0.75} 38n {vdd*0.76} 38.5n {vdd*0.77} 39n {vdd*0.78} 39.5n {vdd*0.79} 40n {vdd*0.80}
+ 40.5n {vdd*0.81} 41n {vdd*0.82} 41.5n {vdd*0.83} 42n {vdd*0.84} 42.5n {vdd*0.85} 43n {vdd*0.86} 43.5n {vdd*0.87} 44n {vdd*0.88} 44.5n {vdd*0.89} 45n {vdd*0.90}
+ 45.5n {vdd*0.91} 46n {vdd*0.92} 46.5n {vdd*0.93} 47n {vdd*0.94} 47.5n {vdd*0.95} 48n {vdd*0.96} 48.5n {vdd*0.97} 49n {vdd*0.98} 49.5n {vdd*0.99} 50n {vdd*1.00})
