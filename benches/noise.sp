CORBI noise: output noise of the held leaves in each phase, an estimate
.include benches/fixture.spice
.param phase1=1 tap=0
.include benches/held.spice
vtie1 inn1 x1 0
vtie2 inn2 x2 0

* the noise of a clocked circuit is estimated here from .noise: the two held phases are added in power,
* and the switches' thermal noise in each phase stands in for the sampled kT/C of the capacitors they charge
.option sparse
.control
foreach phase 1 0
  alterparam phase1 = $phase
  reset
  alter vvcm acmag = 1
  let phase_noise = -1
  noise v(vout) vvcm dec 20 10 1g
  let phase_noise = onoise_total
  if phase_noise < 0
    echo "error: no output noise in held phase phase1=$phase"
    quit 1
  end
  let phase_uv = phase_noise*1e6
  echo "phase1=$phase held-phase output noise $&phase_uv uVrms"
  set noise_phase$phase = "$&phase_uv"
  destroy all
end
let noise_uv = sqrt($noise_phase1^2 + $noise_phase0^2)
echo "out_noise_uvrms = $&noise_uv"
.endc
.end
