CORBI ota_stb: loop gain of each OTA in each held clock phase, test mux open and closed
.include benches/fixture.spice

.param phase1=1 tap=0
.include benches/held.spice

* loop probes between each network input and its ota input
vprobe1 inn1 x1 dc 0 ac 0
iprobe1 0 x1 dc 0 ac 0
vprobe2 inn2 x2 dc 0 ac 0
iprobe2 0 x2 dc 0 ac 0

.control
set noaskquit
foreach phase 1 0
  foreach tap 0 1 2
    alterparam phase1 = $phase
    alterparam tap = $tap
    reset
    op
    let vcm_level = v(vcm)
    let offset1 = abs(v(v1) - vcm_level)
    let offset2 = abs(v(vout) - vcm_level)
    echo "phase1=$phase tap=$tap v1 off vcm by $&offset1 V, vout by $&offset2 V"
    if offset1 > 0.02
      echo "error: OTA1 output sits $&offset1 V from vcm, so no margin is measured"
      quit 1
    end
    if offset2 > 0.02
      echo "error: OTA2 output sits $&offset2 V from vcm, so no margin is measured"
      quit 1
    end

    foreach stage 1 2
      * loop probe begin
      alter vprobe$stage acmag = 1
      alter iprobe$stage acmag = 0
      ac dec 40 1k 2g
      let tv = -v(x$stage)/v(inn$stage)
      set voltage_run = $curplot

      alter vprobe$stage acmag = 0
      alter iprobe$stage acmag = 1
      ac dec 40 1k 2g
      let ia = -i(vprobe$stage)
      let tv = {$voltage_run}.tv
      let loop = (tv*(1 - ia) - ia)/(tv*ia + 1 + ia)
      let loop_db = db(loop)
      let loop_deg = 180/pi*cph(loop)
      meas ac crossing when loop_db=0 fall=1
      meas ac phase_at find loop_deg at=crossing
      let margin = 180 + phase_at
      * loop probe end
      let crossing_mhz = crossing/1e6
      echo "ota$stage phase1=$phase tap=$tap ugf $&crossing_mhz MHz"
      echo "pm_deg = $&margin"
      alter iprobe$stage acmag = 0
      destroy all
    end
  end
end
.endc
.end
