* dem_states: the DEM sequence shared by the dem and sweep benches
* While the supply rises from 0 V in 1 us (each bench's own VDD source), the controls
* rise with it; the block holds DEM state 0 until 40 us, then steps through states 1 to
* 5, 10 us each, as the sequencer will: state k ends at 40 + 10 k us.
* State k (architecture, section 3.2): D[k] = 1 and the other five 0 for even k, the
* reverse for odd k; D[j] = 1 steers unit j to EA.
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
