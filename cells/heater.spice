* heater: the metal-2 meander heater around the heated zone, for the heater-assisted
* calibration; one sky130_fd_pr__res_generic_m2 strip, 11 um wide.
* Ports: H1 H2 (the two ends of the strip; the heater is symmetric, so either may be fed)
*
* Sizing: 16.85 ohm at 27 C, tt, for 17 ohm +-20 % at every corner. Dimensions are in um
* (the kit sets scale = 1u). The instance gives no r=: ngspice then computes R from the
* card's sheet resistance and geometry, R = rsh * l / (w - 2*dw), and an r= would replace
* that geometry. The card's tref = 30 is not an ngspice parameter and is dropped, so
* ngspice's TNOM of 27 C is the card's nominal temperature.
*   rsh  = sw_sky130_fd_pr__res_generic_m2_rs           = 0.124 ohm/sq at tt (nominal res)
*   dw   = -sw_m2_dw/2 - m2_dw/2 = -0/2 - (-0.039)/2    = 0.0195 um, taken off each edge
*   weff = 11 - 2 * 0.0195                              = 10.961 um
*   l    = 16.85 * 10.961 / 0.124                       = 1489.458 um -> 1489.46 um
*   R    = 0.124 * 1489.46 / 10.961                     = 16.850 ohm
* The corners of the specification move rsh and sw_m2_dw together:
*   ss, res high: rsh = 0.143, dw = 0.0125 + 0.0195 = 0.032 um -> 0.143 * 1489.46 / 10.936 = 19.476 ohm
*   ff, res low:  rsh = 0.105, dw = -0.0125 + 0.0195 = 0.007 um -> 0.105 * 1489.46 / 10.986 = 14.236 ohm
* ngspice 45 at 27 C gives the same: 16.850 ohm (tt), 19.476 ohm (ss, res high),
* 14.236 ohm (ff, res low), all inside 13.6..20.4 ohm.
.subckt heater H1 H2
RH H1 H2 sky130_fd_pr__res_generic_m2 w=11 l=1489.46
.ends heater
