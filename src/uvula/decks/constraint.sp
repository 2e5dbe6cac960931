* uvula-ladder constraint: offset search between a constrained pin and its related edge
* {{cell}} {{table}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.option abstol=1e-13

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
{{sources}}
{{sides}}
xdut {{connections}} {{cell}}
cload {{out}} 0 {{cload}}

* every run starts from the stored state, a little before its first edge
{{initial}}

* x is the offset in seconds, larger x is easier, and the margin m is positive where the
* cell works. sat = 1 marks a run whose margin tells only pass or fail (no output crossing,
* a failed guard, or a point with no intended output edge). Newton and secant steps use only
* runs with sat = 0, and anything else widens the search or bisects. A run that stops before
* its settle window ends decides nothing and leaves the point unresolved.
.control
set noaskquit
save {{saved}}
setplot const
let vdd = {{vdd}}

* the stored level at the first measured edge
let x = 0
{{state_check}}

let last = {{first_guess}}
let prev = {{first_guess}}
let slope = 0
let first = 1
* begin point
setplot const
let x = {{relaxed}}
{{relaxed_stimulus}}
tran {{tmax}} $&tstop 0 {{tmax}}
{{relaxed_measure}}
set tp = $curplot
setplot const
{{relaxed_keep}}
destroy $tp

* search settings
let edge = {{edge}}
let past = {{past}}
let half = {{half}}
let wid = {{step}}
let grow = {{grow}}
let most = {{max_runs}}
let x0 = last + {{trend}} * (last - prev)
if first = 1
  let half = {{first_half}}
  let wid = {{first_step}}
  let most = {{first_runs}}
  let x0 = last
end
{{predict}}
let hasl = 0
let hash = 0
let xl = 0
let ml = 0
let sl = 0
let xh = 0
let mh = 0
let sh = 0
let xa = 0
let ma = 0
let sa = 1
let xb = 0
let mb = 0
let sb = 1
let miss = 0
let k = 0
let done = 0
let cut = 0
while done = 0

  * choose the offset: 0 start, 1 Newton, 2 secant, 3 bisection, 4 widen, 5 upper start end
  let how = 0
  if k = 0
    let x = x0 - half
  else
    if (hasl = 1) & (hash = 1)
      let how = 3
      let x = 0.5 * (xl + xh)
      let fit = 0
      if (edge = 1) & (sl = 0) & (sh = 0)
        let fit = 1
        let xr = xh - mh * (xh - xl) / (mh - ml)
      end
      if (edge = 1) & (sa = 0) & (sb = 0)
        if (ma - mb) * (xa - xb) > 0
          let fit = 1
          let xr = xa - ma * (xa - xb) / (ma - mb)
        end
      end
      if (fit = 1) & (miss < 2)
        * the step passes the root so that it replaces the end the last run did not
        let xs = xr + past
        if ma >= 0
          let xs = xr - past
        end
        if (xs > xl) & (xs < xh)
          let how = 2
          let x = xs
        end
      end
    else
      if (k = 1) & (hasl = 1) & (half > 0)
        let how = 5
        let x = x0 + half
      else
        let dir = 2 * hasl - 1
        let how = 4
        * Newton with the neighbour's slope until a second run on this side gives a secant
        if (edge = 1) & (sa = 0)
          if (sb = 1) & (slope > 0)
            let how = 1
            let x = xa - ma / slope + dir * past
          end
          if sb = 0
            if (ma - mb) * (xa - xb) > 0
              let how = 2
              let x = xa - ma * (xa - xb) / (ma - mb) + dir * past
            end
          end
          if (how < 4) & (abs(x - xa) > wid)
            let how = 4
          end
        end
        if how = 4
          let x = xa + dir * wid
          let wid = grow * wid
        end
      end
    end
  end
  if x < {{x_min}}
    let x = {{x_min}}
  end
  if x > {{x_max}}
    let x = {{x_max}}
  end

  * one run
{{stimulus}}
{{simulate}}
  let m = -99
  let sat = 1
  if undecided = 0
{{margin}}
  end
{{discard}}
  let k = k + 1
  echo trace {{p}} $&k $&how $&x $&m $&sat
  if undecided = 1
    let cut = 1
    let done = 1
  end

  * two secant steps in a row that stay on the last run's side hand over to bisection
  if (how = 2) & (hasl = 1) & (hash = 1)
    let miss = miss + 1
    if ((m >= 0) & (ma < 0)) | ((m < 0) & (ma >= 0))
      let miss = 0
    end
  else
    let miss = 0
  end

  * keep the run and the bracket ends
  let xb = xa
  let mb = ma
  let sb = sa
  let xa = x
  let ma = m
  let sa = sat
  if m >= 0
    if (hash = 0) | (x < xh)
      let hash = 1
      let xh = x
      let mh = m
      let sh = sat
    end
  else
    if (hasl = 0) | (x > xl)
      let hasl = 1
      let xl = x
      let ml = m
      let sl = sat
    end
  end

  * stop
  if (hasl = 1) & (hash = 1)
    if xh - xl < {{tolerance}}
      let done = 1
    end
  else
    * the range is used up only once its end itself has been simulated
    if (x <= {{x_min}}) & (hash = 1)
      let done = 1
    end
    if (x >= {{x_max}}) & (hasl = 1)
      let done = 1
    end
  end
  if k >= most
    let done = 1
  end
end
let {{p}}_value = xh
let {{p}}_width = xh - xl
let {{p}}_runs = k
let {{p}}_phase = hasl + 3 * hash
if (hasl = 1) & (hash = 1)
  let {{p}}_phase = 2
end
if cut = 1
  let {{p}}_phase = -1
end
print {{p}}_value {{p}}_width {{p}}_runs {{p}}_phase {{p}}_relaxed
if (hasl = 1) & (hash = 1) & (sl = 0) & (sh = 0) & (mh > ml)
  let slope = (mh - ml) / (xh - xl)
end
let prev = last
let last = xh
let first = 0
* end point
.endc
.end
