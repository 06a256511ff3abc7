* drv_skew: phase_drv with the block's switch loads (rows drv_skew_x, drv_skew_a2, drv_lead_x, drv_lead_a2 and the 5 ps stretch rows)
* Architecture 1.3, design review R17; doc/phase_drv.md.

.param vcm = 0.65
.param tcyc = 1u
.param tph = 450n
.param tgap = 50n
.param tedge = 1n
* b loads: C1 + C2 on X, 1.74 pF elsewhere
.param cx = 3.5p
.param cs = 1.74p

Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vrst rst 0 pwl(0 {vdd} {tcyc - tgap - tedge} {vdd} {tcyc - tgap} 0)
Vp1 p1 0 pulse(0 {vdd} {tcyc} {tedge} {tedge} {tph - tedge} {tcyc})
Vp2 p2 0 pulse(0 {vdd} {tcyc + tph + tgap} {tedge} {tedge} {tph - tedge} {tcyc})
Xdrv rst p1 p2 ck_x ckb_x ck_a2 ckb_a2 ck_rp2 ckb_rp2 ck_rp1 ckb_rp1 ck_r ckb_r ck_p1 ckb_p1 ck_p2 ckb_p2 vdd 0 phase_drv

* X: A1's auto-zero switch, b on X (C1 + C2)
Xsx vcm bx ck_x ckb_x ckb_x ck_x vdd 0 tg_12_30
Cbx bx 0 {cx}
* A2's summing-node switch
Xsa2 vcm ba2 ck_a2 ckb_a2 ckb_a2 ck_a2 vdd 0 tg_4_10
Cba2 ba2 0 {cs}
* C1 bottom to VIN
Xsrp2 vcm brp2 ck_rp2 ckb_rp2 ckb_rp2 ck_rp2 vdd 0 tg_4_10
Cbrp2 brp2 0 {cs}
* C3 left to OUT
Xsrp1 vcm brp1 ck_rp1 ckb_rp1 ckb_rp1 ck_rp1 vdd 0 tg_4_10
Cbrp1 brp1 0 {cs}
* C2 bottom to VCM
Xsr vcm br ck_r ckb_r ckb_r ck_r vdd 0 tg_4_10
Cbr br 0 {cs}
* C1 bottom to OUT, C2 bottom to VIN
Xsp1a vcm bp1a ck_p1 ckb_p1 ckb_p1 ck_p1 vdd 0 tg_4_10
Cbp1a bp1a 0 {cs}
Xsp1b vcm bp1b ck_p1 ckb_p1 ckb_p1 ck_p1 vdd 0 tg_4_10
Cbp1b bp1b 0 {cs}
* C2 bottom to HOLD, C3 left to HOLD
Xsp2a vcm bp2a ck_p2 ckb_p2 ckb_p2 ck_p2 vdd 0 tg_4_10
Cbp2a bp2a 0 {cs}
Xsp2b vcm bp2b ck_p2 ckb_p2 ckb_p2 ck_p2 vdd 0 tg_4_10
Cbp2b bp2b 0 {cs}

.control
set wr_singlescale
* The edges are 50 to 200 ps: with the default step control the run keeps only one or two points
* on an edge and the 10-90 % time reads as the step (259 ps against 51 ps, prototype at tt_1v20).
* reltol 1e-4 and trtol 1 resolve them: within 0.2 ps of a 10 ps ceiling, in 10 s instead of 6 min.
option reltol=1e-4 trtol=1
* RST, then cycle 1 (P1, P2) and cycle 2 (P1, P2): every opening edge of every switch; the last
* (P2 falling at 2.95 us) is done within 10 ns.
tran 1p 3u 0 2n
let t = time
let n = length(t)
let vd = v(vdd)[0]
* opening edges, in order, each the start of an input's falling edge (keep in step with the
* .params): RST 0.949 us, P1 1.45 us, P2 1.95 us, P1 2.45 us, P2 2.95 us; each is searched over
* the next 20 ns (the late pairs follow within a few ns; the next input edge is 50 ns on)
compose eg values 0.949e-6 1.45e-6 1.95e-6 2.45e-6 2.95e-6
let nedge = length(eg)
* which switch opens at which edge (1 = opens there)
compose m_x values 1 0 1 0 1
compose m_a2 values 1 1 0 1 0
compose m_rp2 values 1 0 1 0 1
compose m_rp1 values 1 1 0 1 0
compose m_r values 1 0 0 0 0
compose m_p1 values 0 1 0 1 0
compose m_p2 values 0 0 1 0 1
* per switch and edge: t50 skew, off time (ck < 10 %, ckb > 90 %), leave time (ck < 90 % or
* ckb > 10 %), ck fall 10-90 %; -1 where the switch does not open or an edge was not found
foreach sw x a2 rp2 rp1 r p1 p2
  let yc = v(ck_$sw)
  let yb = vd - v(ckb_$sw)
  let mk = m_$sw
  let sk = (0 - 1e9)*unitvec(nedge)
  let off = (0 - 1)*unitvec(nedge)
  let lv = (0 - 1)*unitvec(nedge)
  let fl = (0 - 1)*unitvec(nedge)
  let found = 1
  let g = 0
  while g < nedge
    if mk[g] > 0
      let ts = eg[g]
      let lo = 0
      let hi = n - 1
      while hi - lo > 1
        let mid = floor((lo + hi)/2)
        if t[mid] < ts
          let lo = mid
        else
          let hi = mid
        end
      end
      foreach pol c b
        let y = y$pol
        let t90 = -1
        let t50 = -1
        let t10 = -1
        let j = lo + 1
        while j < n
          if t[j] > ts + 20e-9
            break
          end
          if y[j] < 0.9*vd
            if y[j-1] >= 0.9*vd
              if t90 < 0
                let t90 = t[j-1] + (0.9*vd - y[j-1])/(y[j] - y[j-1])*(t[j] - t[j-1])
              end
            end
          end
          if y[j] < 0.5*vd
            if y[j-1] >= 0.5*vd
              if t50 < 0
                let t50 = t[j-1] + (0.5*vd - y[j-1])/(y[j] - y[j-1])*(t[j] - t[j-1])
              end
            end
          end
          if y[j] < 0.1*vd
            if y[j-1] >= 0.1*vd
              let t10 = t[j-1] + (0.1*vd - y[j-1])/(y[j] - y[j-1])*(t[j] - t[j-1])
              break
            end
          end
          let j = j + 1
        end
        let t90_$pol = t90
        let t50_$pol = t50
        let t10_$pol = t10
      end
      if t10_c < 0 or t10_b < 0 or t50_c < 0 or t50_b < 0 or t90_c < 0 or t90_b < 0
        let found = 0
      else
        let sk[g] = 1e12*(t50_c - t50_b)
        let off[g] = t10_c
        if t10_b > t10_c
          let off[g] = t10_b
        end
        let lv[g] = t90_c
        if t90_b < t90_c
          let lv[g] = t90_b
        end
        let fl[g] = 1e12*(t10_c - t90_c)
      end
    end
    let g = g + 1
  end
  let sk_$sw = sk
  let off_$sw = off
  let lv_$sw = lv
  let fl_$sw = fl
  let found_$sw = found
end
* skew: the opening edge of largest magnitude, sign kept
foreach sw x a2 rp2 rp1 r p1 p2
  let sk = sk_$sw
  let mk = m_$sw
  let worst = 0
  let g = 0
  while g < nedge
    if mk[g] > 0
      if abs(sk[g]) > abs(worst)
        let worst = sk[g]
      end
    end
    let g = g + 1
  end
  let skew_$sw = worst
end
* lead of each early switch: from its off time to the first late control that leaves its rail
* at the same edge, the least over its opening edges
foreach e x a2
  let mk = m_$e
  let off = off_$e
  let ok = found_$e
  let lead = 1e9
  let g = 0
  while g < nedge
    if mk[g] > 0
      let tl = 1
      let nl = 0
      foreach l rp2 rp1 r p1 p2
        let ml = m_$l
        let lvl = lv_$l
        if ml[g] > 0
          let nl = nl + 1
          if lvl[g] < 0
            let ok = 0
          end
          if lvl[g] < tl
            let tl = lvl[g]
          end
        end
      end
      if nl = 0
        let ok = 0
      end
      if 1e12*(tl - off[g]) < lead
        let lead = 1e12*(tl - off[g])
      end
    end
    let g = g + 1
  end
  let lead_$e = lead
  let lok_$e = ok
end
let fl = fl_x
let edge_x = 0
let g = 0
while g < nedge
  if fl[g] > edge_x
    let edge_x = fl[g]
  end
  let g = g + 1
end
if found_x > 0
  echo "skew_x_ps = $&skew_x"
end
if found_a2 > 0
  echo "skew_a2_ps = $&skew_a2"
end
if found_rp2 > 0
  echo "skew_rp2_ps = $&skew_rp2"
end
if found_rp1 > 0
  echo "skew_rp1_ps = $&skew_rp1"
end
if found_r > 0
  echo "skew_r_ps = $&skew_r"
end
if found_p1 > 0
  echo "skew_p1_ps = $&skew_p1"
end
if found_p2 > 0
  echo "skew_p2_ps = $&skew_p2"
end
if lok_x > 0
  echo "lead_x_ps = $&lead_x"
end
if lok_a2 > 0
  echo "lead_a2_ps = $&lead_a2"
end
if found_x > 0
  echo "edge_x_ps = $&edge_x"
end
.endc
.end
