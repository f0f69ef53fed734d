IF amplifier loop gain by Tian's injection, mixer held in each LO phase
.param vdd=1.2 lophase=1

vdd vdd 0 {vdd}
vss vss 0 0

* stopped driver and bridge
vdrive drive 0 {vdd}
rdp drive dp 50
rdn dn 0 50
xbridge dp dn sense ref rfp rfn range vdd vss bridge
xsense sense vss cap_cmim w=6u l=6u
xref ref vss cap_cmim w=6u l=6u
vrange rangein 0 0
xrange range rangein vdd vss sg13g2_buf_2

* LO held in one phase
vlop lopin 0 {vdd*lophase}
vlon lonin 0 {vdd*(1 - lophase)}
xlop lop lopin vdd vss sg13g2_buf_2
xlon lon lonin vdd vss sg13g2_buf_2
xmixer rfp rfn lop lon ifp ifn vss mixer

* amplifier with the ADC and comparator as loads
xamp ifp ifn outp outn vdd vss if_amp
xadcp outp vss cap_cmim w=11.5u l=11.5u
xadcn outn vss cap_cmim w=11.5u l=11.5u
vstrobe strobein 0 0
xstrobe strobe strobein vdd vss sg13g2_buf_2
xcomp outp outn strobe comp vdd vss comparator

* signal current into the bridge outputs
isigp 0 rfp dc 0 ac 0
isign 0 rfn dc 0 ac 0

* loop breaks
* The gate resistors of the input pair and of the common-mode sense are the
* breaks, reached by their flattened node names. A floating current I across
* one is a series voltage I R in the loop, and a current into the gate is the
* current injection of Tian's method.
ivp ifp xamp.g1 dc 0 ac 0
ivn ifn xamp.g2 dc 0 ac 0
iip 0 xamp.g1 dc 0 ac 0
iin 0 xamp.g2 dc 0 ac 0
ivc xamp.scm xamp.gc dc 0 ac 0
iic 0 xamp.gc dc 0 ac 0

.control
foreach phase 1 0
  alterparam lophase = $phase
  reset

  * break resistors, from a DC current that returns through them alone
  alter ivp dc = 100u
  alter ivn dc = 100u
  alter ivc dc = 100u
  op
  let rgp = (v(xamp.g1) - v(ifp))/100u
  let rgn = (v(xamp.g2) - v(ifn))/100u
  let rgc = (v(xamp.gc) - v(xamp.scm))/100u
  set opplot = $curplot
  alter ivp dc = 0
  alter ivn dc = 0
  alter ivc dc = 0

  * closed-loop gain from the mixer input
  alter isigp ac = 1u
  alter isign ac = -1u
  ac lin 3 5e6 25e6
  let gain = db((v(outp) - v(outn))/(v(rfp) - v(rfn)))
  let gain_5mhz_db = gain[0]
  let gain_15mhz_db = gain[1]
  let gain_25mhz_db = gain[2]
  print gain_5mhz_db gain_15mhz_db gain_25mhz_db
  alter isigp ac = 0
  alter isign ac = 0

  * differential loop
  alter ivp ac = 1
  alter ivn ac = -1
  ac dec 20 1e3 1e11
  let vx = v(xamp.g1) - v(xamp.g2)
  let tv = -(vx - {$opplot}.rgp - {$opplot}.rgn)/vx
  set vplot = $curplot
  alter ivp ac = 0
  alter ivn ac = 0
  alter iip ac = 1
  alter iin ac = -1
  ac dec 20 1e3 1e11
  let iret = (v(xamp.g1) - v(ifp))/{$opplot}.rgp - (v(xamp.g2) - v(ifn))/{$opplot}.rgn
  let ti = iret/(2 - iret)
  let loopgain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  alter iip ac = 0
  alter iin ac = 0

  * Phase margin at the worst unity crossing; no crossing, or positive
  * feedback at low frequency, leaves -999.
  let magnitude = mag(loopgain)
  let phase_deg = cph(loopgain)*180/pi
  let pm = -999
  let count = length(magnitude)
  let k = 0
  if real(loopgain[0]) gt 0
    while k lt count - 1
      if (magnitude[k] - 1)*(magnitude[k+1] - 1) le 0
        let share = (magnitude[k] - 1)/(magnitude[k] - magnitude[k+1] + 1e-30)
        let margin = 180 + phase_deg[k] + share*(phase_deg[k+1] - phase_deg[k])
        if (pm eq -999) or (margin lt pm)
          let pm = margin
        end
      end
      let k = k + 1
    end
  end
  let pm_dm_deg = pm
  print pm_dm_deg

  * common-mode loop
  alter ivc ac = 1
  ac dec 20 1e3 1e11
  let vx = v(xamp.gc)
  let tv = -(vx - {$opplot}.rgc)/vx
  set vplot = $curplot
  alter ivc ac = 0
  alter iic ac = 1
  ac dec 20 1e3 1e11
  let iret = (v(xamp.gc) - v(xamp.scm))/{$opplot}.rgc
  let ti = iret/(1 - iret)
  let loopgain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  alter iic ac = 0

  let magnitude = mag(loopgain)
  let phase_deg = cph(loopgain)*180/pi
  let pm = -999
  let count = length(magnitude)
  let k = 0
  if real(loopgain[0]) gt 0
    while k lt count - 1
      if (magnitude[k] - 1)*(magnitude[k+1] - 1) le 0
        let share = (magnitude[k] - 1)/(magnitude[k] - magnitude[k+1] + 1e-30)
        let margin = 180 + phase_deg[k] + share*(phase_deg[k+1] - phase_deg[k])
        if (pm eq -999) or (margin lt pm)
          let pm = margin
        end
      end
      let k = k + 1
    end
  end
  let pm_cm_deg = pm
  print pm_cm_deg
end
.endc
.end
