* dem_states: the DEM sequence shared by the dem and sweep benches
* Tighten the tolerances because the default reltol lets a solution 0.7 mV off in dVBE stand.
.option reltol=1e-6 vntol=1e-8

* state k steers unit k alone to EA when k is even, and every unit but k when k is odd
.func even(k) = {floor(k/2)*2 == k}
.func steer(j, k) = {(j == k) == even(k) ? 1 : 0}
VD0 d0 0 PWL(0 0 1u {vdd*steer(0, 0)} 40u {vdd*steer(0, 0)} 40.01u {vdd*steer(0, 1)} 50u {vdd*steer(0, 1)}
+ 50.01u {vdd*steer(0, 2)} 60u {vdd*steer(0, 2)} 60.01u {vdd*steer(0, 3)} 70u {vdd*steer(0, 3)} 70.01u {vdd*steer(0, 4)} 80u {vdd*steer(0, 4)} 80.01u {vdd*steer(0, 5)} 90u {vdd*steer(0, 5)})
VD1 d1 0 PWL(0 0 1u {vdd*steer(1, 0)} 40u {vdd*steer(1, 0)} 40.01u {vdd*steer(1, 1)} 50u {vdd*steer(1, 1)}
+ 50.01u {vdd*steer(1, 2)} 60u {vdd*steer(1, 2)} 60.01u {vdd*steer(1, 3)} 70u {vdd*steer(1, 3)} 70.01u {vdd*steer(1, 4)} 80u {vdd*steer(1, 4)} 80.01u {vdd*steer(1, 5)} 90u {vdd*steer(1, 5)})
VD2 d2 0 PWL(0 0 1u {vdd*steer(2, 0)} 40u {vdd*steer(2, 0)} 40.01u {vdd*steer(2, 1)} 50u {vdd*steer(2, 1)}
+ 50.01u {vdd*steer(2, 2)} 60u {vdd*steer(2, 2)} 60.01u {vdd*steer(2, 3)} 70u {vdd*steer(2, 3)} 70.01u {vdd*steer(2, 4)} 80u {vdd*steer(2, 4)} 80.01u {vdd*steer(2, 5)} 90u {vdd*steer(2, 5)})
VD3 d3 0 PWL(0 0 1u {vdd*steer(3, 0)} 40u {vdd*steer(3, 0)} 40.01u {vdd*steer(3, 1)} 50u {vdd*steer(3, 1)}
+ 50.01u {vdd*steer(3, 2)} 60u {vdd*steer(3, 2)} 60.01u {vdd*steer(3, 3)} 70u {vdd*steer(3, 3)} 70.01u {vdd*steer(3, 4)} 80u {vdd*steer(3, 4)} 80.01u {vdd*steer(3, 5)} 90u {vdd*steer(3, 5)})
VD4 d4 0 PWL(0 0 1u {vdd*steer(4, 0)} 40u {vdd*steer(4, 0)} 40.01u {vdd*steer(4, 1)} 50u {vdd*steer(4, 1)}
+ 50.01u {vdd*steer(4, 2)} 60u {vdd*steer(4, 2)} 60.01u {vdd*steer(4, 3)} 70u {vdd*steer(4, 3)} 70.01u {vdd*steer(4, 4)} 80u {vdd*steer(4, 4)} 80.01u {vdd*steer(4, 5)} 90u {vdd*steer(4, 5)})
VD5 d5 0 PWL(0 0 1u {vdd*steer(5, 0)} 40u {vdd*steer(5, 0)} 40.01u {vdd*steer(5, 1)} 50u {vdd*steer(5, 1)}
+ 50.01u {vdd*steer(5, 2)} 60u {vdd*steer(5, 2)} 60.01u {vdd*steer(5, 3)} 70u {vdd*steer(5, 3)} 70.01u {vdd*steer(5, 4)} 80u {vdd*steer(5, 4)} 80.01u {vdd*steer(5, 5)} 90u {vdd*steer(5, 5)})
