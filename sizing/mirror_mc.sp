* Top mirror ratio under mismatch
* The header takes the kit's mismatch library, and every kit device draws its own threshold,
* mobility, width and length. The seed and the sample count are fixed, so a run repeats exactly.
.include header.inc
.include mirror.inc

vsupply vdd 0 {vdd}
ibias ibias 0 {iref}
vout out 0 {vdd - 0.5}
xmirror vdd ibias out 0 quelt_pmirror

.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo "mirror: ratio over mismatch samples"
let samples = 100
let seed = 11
setseed 11
let reference = @ibias[dc]
set reference_text = "$&reference"

* Draw the first sample from the fixed seed
mc_source
let ratios = vector(samples) * 0
let k = 0
while k < samples
  op
  let ratios[k] = i(vout) / $reference_text
  destroy all
  mc_source
  let k = k + 1
end

* Mean and sample standard deviation
let ratio_mean = mean(ratios)
let ratio_sigma = sqrt(mean((ratios - ratio_mean) ^ 2) * samples / (samples - 1))
let sigma_pct = 100 * ratio_sigma / ratio_mean
let ratio_least = vecmin(ratios)
let ratio_most = vecmax(ratios)
echo "samples = $&samples seed = $&seed ratio_mean = $&ratio_mean ratio_sigma = $&ratio_sigma sigma_pct = $&sigma_pct"
echo "ratio_least = $&ratio_least ratio_most = $&ratio_most"
echo "sizing: done"
.endc
.end
