cdac_array: capacitance of every array net to both top plates
* ----------------------------------------------------------------------------
* cdac_array.sp    array capacitances at one AC point
* ----------------------------------------------------------------------------

* Every port of the array sits on its own 0 V source. One source at a time
* carries 1 V of AC, and the current of each top plate's source gives the
* capacitance from the driven net to that plate, C = Im(I) / (2 pi f). With
* the top plate itself driven, its own current gives its whole capacitance.
* A series resistance R in a unit moves Im(I) by about (2 pi f R C)^2, far
* below the printed digits at 1 MHz.

.param probe_hz = 1meg
.csparam probe_hz = {probe_hz}

* ----------------------------------------------------------------------------
* Port sources
* ----------------------------------------------------------------------------

Vvdacp    vdacp    0 dc 0 ac 0
Vvdacm    vdacm    0 dc 0 ac 0
Vvss      vss      0 dc 0 ac 0

Vp_boosta p_boosta 0 dc 0 ac 0
Vp_boostb p_boostb 0 dc 0 ac 0
Vp_c8a    p_c8a    0 dc 0 ac 0
Vp_c8b    p_c8b    0 dc 0 ac 0
Vp_c7a    p_c7a    0 dc 0 ac 0
Vp_c7b    p_c7b    0 dc 0 ac 0
Vp_c6a    p_c6a    0 dc 0 ac 0
Vp_c6b    p_c6b    0 dc 0 ac 0
Vp_c5a    p_c5a    0 dc 0 ac 0
Vp_c5b    p_c5b    0 dc 0 ac 0
Vp_c4a    p_c4a    0 dc 0 ac 0
Vp_c4b    p_c4b    0 dc 0 ac 0
Vp_c3a    p_c3a    0 dc 0 ac 0
Vp_c3b    p_c3b    0 dc 0 ac 0
Vp_c2a    p_c2a    0 dc 0 ac 0
Vp_c2b    p_c2b    0 dc 0 ac 0
Vp_c1a    p_c1a    0 dc 0 ac 0
Vp_c1b    p_c1b    0 dc 0 ac 0
Vp_c0a    p_c0a    0 dc 0 ac 0
Vp_c0b    p_c0b    0 dc 0 ac 0

Vm_boosta m_boosta 0 dc 0 ac 0
Vm_boostb m_boostb 0 dc 0 ac 0
Vm_c8a    m_c8a    0 dc 0 ac 0
Vm_c8b    m_c8b    0 dc 0 ac 0
Vm_c7a    m_c7a    0 dc 0 ac 0
Vm_c7b    m_c7b    0 dc 0 ac 0
Vm_c6a    m_c6a    0 dc 0 ac 0
Vm_c6b    m_c6b    0 dc 0 ac 0
Vm_c5a    m_c5a    0 dc 0 ac 0
Vm_c5b    m_c5b    0 dc 0 ac 0
Vm_c4a    m_c4a    0 dc 0 ac 0
Vm_c4b    m_c4b    0 dc 0 ac 0
Vm_c3a    m_c3a    0 dc 0 ac 0
Vm_c3b    m_c3b    0 dc 0 ac 0
Vm_c2a    m_c2a    0 dc 0 ac 0
Vm_c2b    m_c2b    0 dc 0 ac 0
Vm_c1a    m_c1a    0 dc 0 ac 0
Vm_c1b    m_c1b    0 dc 0 ac 0
Vm_c0a    m_c0a    0 dc 0 ac 0
Vm_c0b    m_c0b    0 dc 0 ac 0

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------

Xarray vdacp vdacm
+ p_boosta p_boostb p_c8a p_c8b p_c7a p_c7b p_c6a p_c6b p_c5a p_c5b
+ p_c4a p_c4b p_c3a p_c3b p_c2a p_c2b p_c1a p_c1b p_c0a p_c0b
+ m_boosta m_boostb m_c8a m_c8b m_c7a m_c7b m_c6a m_c6b m_c5a m_c5b
+ m_c4a m_c4b m_c3a m_c3b m_c2a m_c2b m_c1a m_c1b m_c0a m_c0b
+ vss cdac_array

.control

* ----------------------------------------------------------------------------
* One AC point a driven port
* ----------------------------------------------------------------------------

* A failed analysis leaves the previous plot current, so a result is printed
* only from a plot that the analysis has just made. A driven top plate's own
* current is its whole capacitance, with the sign turned.
set numdgt = 10
let omega = 2*pi*probe_hz
foreach net vdacp vdacm vss
+ p_boosta p_boostb p_c8a p_c8b p_c7a p_c7b p_c6a p_c6b p_c5a p_c5b
+ p_c4a p_c4b p_c3a p_c3b p_c2a p_c2b p_c1a p_c1b p_c0a p_c0b
+ m_boosta m_boostb m_c8a m_c8b m_c7a m_c7b m_c6a m_c6b m_c5a m_c5b
+ m_c4a m_c4b m_c3a m_c3b m_c2a m_c2b m_c1a m_c1b m_c0a m_c0b
  alter @v{$net}[acmag] = 1
  set before = $curplot
  ac lin 1 $&probe_hz $&probe_hz
  strcmp unchanged $curplot $before
  strcmp driven_p $net vdacp
  strcmp driven_m $net vdacm
  set to_p = p
  set to_m = m
  if $driven_p = 0
    set to_p = total
  end
  if $driven_m = 0
    set to_m = total
  end
  if $unchanged = 0
    echo "cap_{$net}_{$to_p}_ff = failed"
    echo "cap_{$net}_{$to_m}_ff = failed"
  else
    let cap_{$net}_{$to_p}_ff = 1e15*imag(i(vvdacp))/omega
    let cap_{$net}_{$to_m}_ff = 1e15*imag(i(vvdacm))/omega
    if $driven_p = 0
      let cap_{$net}_{$to_p}_ff = -cap_{$net}_{$to_p}_ff
    end
    if $driven_m = 0
      let cap_{$net}_{$to_m}_ff = -cap_{$net}_{$to_m}_ff
    end
    print cap_{$net}_{$to_p}_ff
    print cap_{$net}_{$to_m}_ff
  end
  alter @v{$net}[acmag] = 0
end

.endc

.end
