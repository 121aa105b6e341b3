* sweep: VBE and dVBE of the front end from -40 to 125 C in 5 C steps, each DEM state
* At each temperature, one operating point per DEM state (set as in the dem bench), each
* solved afresh. (A DC temperature sweep, which starts each point from the last, stopped
* short of the solution at some points.) dvbe_<k>_v and vbe_<k>_v (the 1-unit BJT's
* emitter) go to dvbe_sweep.txt in the run's folder, a row per temperature; the
* post-processing averages the states, fits a line through the origin (T in kelvin)
* and prints dvbe_nonlin_pct with VBE and dVBE at -40, 27 and 125 C.
* dVBE is resolved to well under a microvolt: with the default reltol of 1e-3 a solution
* 0.7 mV off may stand. Where Newton's method needs help from a cold start, plain gmin
* stepping gives it: ngspice's default dynamic gmin stepping drove the xhigh_po body's
* voltage coefficient out of range (an ngspice error) on the way at -15 C, tt.
.option reltol=1e-6 vntol=1e-8 gminsteps=20
VDD vdd 0 {vdd}
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
Xdut vdd 0 ea eb d0 d1 d2 d3 d4 d5 0 0 frontend
.control
set num_threads=1
* Made before the first analysis, so in the constant plot that every later plot sees.
let high = @vdd[dc]
let dvbe = vector(6)
let vbe = vector(6)
echo temp_c dvbe_0_v dvbe_1_v dvbe_2_v dvbe_3_v dvbe_4_v dvbe_5_v vbe_0_v vbe_1_v vbe_2_v vbe_3_v vbe_4_v vbe_5_v > dvbe_sweep.txt
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $t
  foreach k 0 1 2 3 4 5
*   State k: D[k] = 1 and the rest 0 for even k, the reverse for odd k.
    foreach j 0 1 2 3 4 5
      if ($j = $k) = ($k % 2 = 0)
        alter vd$j dc = $&high
      else
        alter vd$j dc = 0
      end
    end
    op
    if $k % 2 = 0
      let dvbe[$k] = v(eb) - v(ea)
      let vbe[$k] = v(ea)
    else
      let dvbe[$k] = v(ea) - v(eb)
      let vbe[$k] = v(eb)
    end
  end
* echo substitutes whole vectors only: one scalar per field.
  let d0 = dvbe[0]
  let d1 = dvbe[1]
  let d2 = dvbe[2]
  let d3 = dvbe[3]
  let d4 = dvbe[4]
  let d5 = dvbe[5]
  let b0 = vbe[0]
  let b1 = vbe[1]
  let b2 = vbe[2]
  let b3 = vbe[3]
  let b4 = vbe[4]
  let b5 = vbe[5]
  echo $t $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 >> dvbe_sweep.txt
end
.endc
.end
