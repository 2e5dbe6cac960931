* uvula-ladder constraint: offset search between a constrained pin and its related edge
* {{cell}} {{table}} at {{corner}}
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.option abstol=1e-13

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
{{sources}}
xdut {{connections}} {{cell}}
cload {{out}} 0 {{cload}}

* x is the offset in seconds, larger x is easier. Each point runs the relaxed offset once,
* then brackets the boundary and closes it by a secant step guarded by bisection: a step
* that did not halve the bracket, or a margin near its saturated ends, bisects instead.
* The margin m is positive where the cell works.
.control
set noaskquit
save {{saved}}
setplot const
let vdd = {{vdd}}
let last = {{first_guess}}
let first = 1
* begin point
setplot const
let x = {{relaxed}}
{{relaxed_stimulus}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
{{relaxed_measure}}
set tp = $curplot
setplot const
{{relaxed_keep}}
destroy $tp
let wid = {{start_width}}
let most = {{max_runs}}
if first = 1
  let wid = {{first_width}}
  let most = {{first_runs}}
end
let first = 0
let xl = last - 0.5 * wid
let xh = last + 0.5 * wid
let ml = 0
let mh = 0
let phase = 0
let side = 0
let wprev = 1
let k = 0
let done = 0
while done = 0
  if (phase = 0) | (phase = 3)
    let x = xl
  else
    if phase = 1
      let x = xh
    else
      let x = xh - mh * (xh - xl) / (mh - ml)
      if (x <= xl) | (x >= xh) | (xh - xl > 0.5 * wprev) | (ml < -0.3) | (mh > 0.3)
        let x = 0.5 * (xl + xh)
      end
      let wprev = xh - xl
      if x < xl + 0.1e-12
        let x = xl + 0.1e-12
      end
      if x > xh - 0.1e-12
        let x = xh - 0.1e-12
      end
    end
  end
  if x < {{x_min}}
    let x = {{x_min}}
  end
  if x > {{x_max}}
    let x = {{x_max}}
  end
  if (phase = 0) | (phase = 3)
    let xl = x
  end
  if phase = 1
    let xh = x
  end
{{stimulus}}
{{simulate}}
  let m = -99
{{margin}}
{{discard}}
  let k = k + 1
  echo trace {{p}} $&k $&phase $&x $&m
  if phase = 0
    if m >= 0
      let xh = xl
      let mh = m
      let xl = xl - wid
      let wid = 4 * wid
      let phase = 3
    else
      let ml = m
      let phase = 1
    end
  else
    if phase = 1
      if m < 0
        let xl = xh
        let ml = m
        let xh = xh + wid
        let wid = 4 * wid
      else
        let mh = m
        let phase = 2
      end
    else
      if phase = 3
        if m >= 0
          let xh = xl
          let mh = m
          let xl = xl - wid
          let wid = 4 * wid
        else
          let ml = m
          let phase = 2
        end
      else
        if m >= 0
          let xh = x
          let mh = m
          if side = 1
            let ml = 0.5 * ml
          end
          let side = 1
        else
          let xl = x
          let ml = m
          if side = -1
            let mh = 0.5 * mh
          end
          let side = -1
        end
      end
    end
  end
  if (phase = 2) & (xh - xl < {{tolerance}})
    let done = 1
  end
  * the range is used up only once its end itself has been simulated
  if (x <= {{x_min}}) & (phase = 3)
    let done = 1
  end
  if (x >= {{x_max}}) & (phase = 1)
    let done = 1
  end
  if k >= most
    let done = 1
  end
end
let {{p}}_value = xh
let {{p}}_width = xh - xl
let {{p}}_runs = k
let {{p}}_phase = phase
print {{p}}_value {{p}}_width {{p}}_runs {{p}}_phase {{p}}_relaxed
let last = xh
* end point
.endc
.end
