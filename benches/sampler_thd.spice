* NEWT sampler THD alone, 25 held samples of a 480 kHz sine into the array and preamp capacitance
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

* Supplies and reference
VDDA VDDA_SRC 0 {vdd}
RDDA VDDA_SRC VDDA 1
VREF VREF_SRC 0 {vref}
RREF VREF_SRC VREF 1

* Input, 0.9 V-peak differential at 0.9 V common mode
VINP VINP_SRC 0 SIN(0.9 0.45 480k 0 0 0)
VINN VINN_SRC 0 SIN(0.9 0.45 480k 0 0 180)
RINP VINP_SRC VINP 50
RINN VINN_SRC VINN 50

* Sampling clock, five clocks of track in every 1 us conversion
* The 80 ps edges stand for the logic buffer that drives samp in the converter.
VSAMP SAMP 0 PWL(0 0 50n 0 50.08n {vdd} 362.5n {vdd} 362.58n 0 1u 0) r=0
VRST RST_TOP 0 0

XSAMPLER VDDA 0 VINP VINN TOPP TOPN SAMP RST_TOP VREF newt_sampler

* Top-plate loads
* Each array is its 65 MIM units from the kit, so the load follows the capacitor corner, plus the
* 71 fF that the extracted array adds at its top plate with the bottom plates held (1.361 pF in
* all at tt). The parked preamp input is 23 fF at 0.9 V (21 to 25 fF between 1.35 and 0.45 V),
* from an AC run of its schematic at tt.
XARRAYP TOPP 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=65
XARRAYN TOPN 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=65
CWIREP TOPP 0 71f
CWIREN TOPN 0 71f
CPREP TOPP 0 23f
CPREN TOPN 0 23f

.control
save topp topn
tran 10n 28u

* Held samples, read 400 ns after each sampling edge
* The first three conversions settle the boost capacitors.
linearize topp topn
set linplot = $curplot
let held = vector(25)
let k = 0
while k < 25
  let index = floor((3u + 762.5n + k*1u)/10n + 0.5)
  let held[k] = topp[index] - topn[index]
  let k = k + 1
end

setplot new
let number = vector(25)
let vdiff = {$linplot}.held
setscale number
wrdata held.txt vdiff
.endc

.end
