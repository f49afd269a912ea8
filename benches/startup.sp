Start-up of the ulvro ring from a ramped supply, with a fixed kick into o1

* VDD ramps from 0 in 10 us with every net at 0 (the operating point at t = 0 has no supply), and a
* 100 pA, 10 us current pulse into o1 stands for noise, the same at every corner and sample. The run
* goes on in segments of 1/200 of the cap until every ring net has crossed VDD/2 twelve times in the
* fundamental mode, or until the cap of 400 ms, which holds those crossings at the slowest corner of the
* window study. A first pass with time steps of at most 4 us runs only until every net has crossed VDD/2
* twice after the kick: a ring that does not by the cap ends there, and is measured on that waveform. A
* ring that does runs again from the start, and that waveform gives the figures (at 20 us, about 12 steps
* to a period, a 4 kHz ring came out up to 5% slow, and its two frequency estimates 1.2% apart; a first
* pass at 20 us took five times the Newton iterations of one at 4 us on the bulk-driven ring). The second
* pass takes steps of at most 2 us, or, for a slow ring, of a whole multiple of 2 us up to 50 us that
* keeps at least 500 steps in twice the shortest gap between the last two crossings of any net in the
* first pass; ulvro/startup.py refuses a window with steps over 2 us and over 1/100 of its period. A ring
* of 500 Hz or faster keeps 2 us; the classic ring at sf (43 Hz) takes 32 us, and its frequency moved
* by 0.04% (doc/benches.md, Start-up, gives the runs).
*
* A mismatch sample can come up with three pulses running round the ring at three times the frequency,
* and drop to one pulse milliseconds later. The pulse count at a sample is the number of neighbouring
* net pairs on the same side of VDD/2 (odd, since the ring is odd). Crossings are counted from t1, the
* kick at first. The window starts at the sixth crossing after t1 on the last net to make it, and is kept
* only when the count has been 1 at some sample after the kick and at or before the window's start, and
* is 1 at some sample of the window: while an edge is between two stages the count reads 3 for a moment,
* but in a higher mode it never falls to 1. A window that is not kept is dropped, and t1 becomes the
* first sample with one pulse after its start.
*
* The stop counts each step across VDD/2 whose later sample lies after t1, and the window's start is the
* crossing in the sixth such step, interpolated. The deck writes every ring net, the supply and its current
* to startup.dat, and the counts and the .meas frequency to startup.meas; ulvro/startup.py reads both and
* prints the figures.
Vdd vdd 0 PWL(0 0 10u {vdd})
Vss vss 0 0
Ikick 0 o1 PULSE(0 100p 10u 1n 1n 10u 1)
Xdut vdd vss o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 ulvro

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let t0 = 20u
let count = 12
let window = 6
let cap = 400m
let segment = cap / 200
let probe = 2
let steps = 500
let most = 25
let tstep = cap / 100000
let pass = 0

* PASSES OF SEGMENTS: COUNT THE CROSSINGS OF VDD/2 ON EVERY NET FROM T1 UNTIL EACH HAS ENOUGH AND THE
* WINDOW RUNS WITH ONE PULSE
while pass < 2
  let pass = pass + 1
  let tnext = segment
  delete all
  stop when time > $&tnext
  tran $&tstep $&cap
  let t1 = t0
  let tfrom = t0
  let waiting = 0
  let tw = 0
  let least = 0
  let pulses = 13
  let vh = 0
  let done = 0
  while done < 1
    let vh = vecmax(v(vdd)) / 2
    let n = length(time)
    let least = 0

    * pulse count at every sample
    let h1 = v(o1) gt vh
    let h2 = v(o2) gt vh
    let h3 = v(o3) gt vh
    let h4 = v(o4) gt vh
    let h5 = v(o5) gt vh
    let h6 = v(o6) gt vh
    let h7 = v(o7) gt vh
    let h8 = v(o8) gt vh
    let h9 = v(o9) gt vh
    let h10 = v(o10) gt vh
    let h11 = v(o11) gt vh
    let h12 = v(o12) gt vh
    let h13 = v(o13) gt vh
    let pairs = (h1 eq h2) + (h2 eq h3) + (h3 eq h4) + (h4 eq h5) + (h5 eq h6) + (h6 eq h7) + (h7 eq h8) + (h8 eq h9) + (h9 eq h10) + (h10 eq h11) + (h11 eq h12) + (h12 eq h13) + (h13 eq h1)

    * after a dropped window, the count starts again at the first single pulse after its start
    if waiting > 0
      let single = (pairs eq 1) * (time gt tfrom)
      let first = vecmin(vector(n) + n * (1 - single))
      if first < n
        let t1 = time[first]
        let waiting = 0
      end
    end

    * crossings after t1
    if waiting < 1
      let late = time[1,n-1] gt t1
      let least = count
      foreach net o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13
        let high = v($net) gt vh
        let crossed = mean(abs(high[1,n-1] - high[0,n-2]) * late) * (n - 1)
        if crossed < least
          let least = crossed
        end
      end
    end

    * the first pass only finds whether every net crosses VDD/2 probe times
    if pass < 2
      if least >= probe
        let done = 1
      end
    else
      * window from the sixth crossing after t1 on the last net to make it, found on the steps that the stop
      * counts and interpolated in its step (a .meas td takes t1 to six digits only)
      if least >= count
        let tw = 0
        let step = vector(n - 1)
        foreach net o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13
          let wave = v($net)
          let high = wave gt vh
          let crossed = abs(high[1,n-1] - high[0,n-2]) * late
          let sofar = avg(crossed) * (step + 1)
          let at = vecmin(step + n * (sofar lt window - 0.5))
          let tcross = time[at] + (time[at+1] - time[at]) * (vh - wave[at]) / (wave[at+1] - wave[at])
          if tcross > tw
            let tw = tcross
          end
        end

        * kept only with one pulse at a sample after the kick and at or before its start, and at a sample in it
        let before = vecmax((pairs eq 1) * (time gt t0) * (time le tw))
        let pulses = vecmin(pairs + 13 * (time lt tw))
        let kept = 0
        if before > 0
          if pulses < 2
            let kept = 1
          end
        end
        if kept > 0
          let done = 1
        else
          let tfrom = tw
          let waiting = 1
          let least = 0
        end
      end
    end

    if time[n-1] > cap - segment / 2
      let done = 1
    end
    if done < 1
      let tnext = tnext + segment
      delete all
      stop when time > $&tnext
      resume
    end
  end

  * the second pass takes steps of at most 2 us, or a whole multiple of 2 us up to 50 us that keeps at
  * least 500 steps in twice the shortest gap between the last two crossings of a net in the first pass
  if pass < 2
    if least < probe
      break
    end
    let base = cap / 200000
    let half = cap
    let step = vector(n - 1)
    foreach net o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13
      let high = v($net) gt vh
      let crossed = abs(high[1,n-1] - high[0,n-2]) * late
      let sofar = avg(crossed) * (step + 1)
      let total = sofar[n-2]
      let a = vecmin(step + n * (sofar lt total - 1.5))
      let b = vecmin(step + n * (sofar lt total - 0.5))
      let gap = time[b+1] - time[a+1]
      if gap < half
        let half = gap
      end
    end
    let ratio = floor(2 * half / steps / base)
    if ratio < 1
      let ratio = 1
    end
    if ratio > most
      let ratio = most
    end
    let tstep = ratio * base
  end
end
let tend = time[length(time)-1]
if waiting > 0
  let t1 = tend
end

echo "t0 $&t0" > startup.meas
echo "count $&count" >> startup.meas
echo "window $&window" >> startup.meas
echo "cap $&cap" >> startup.meas
echo "tend $&tend" >> startup.meas
echo "vh $&vh" >> startup.meas
echo "t1 $&t1" >> startup.meas
echo "least $&least" >> startup.meas

* THE .MEAS FREQUENCY, ONLY WHEN EVERY NET HAS ITS CROSSINGS IN ONE PULSE: TWO PERIODS OF O1 FROM THE
* WINDOW'S START
if least >= count
  meas tran tperiods trig v(o1) val=$&vh td=$&tw rise=1 targ v(o1) val=$&vh td=$&tw rise=3 > /dev/null
  let freq = 2 / tperiods
  echo "tw $&tw" >> startup.meas
  echo "pulses $&pulses" >> startup.meas
  echo "freq_meas $&freq" >> startup.meas
end
wrdata startup.dat v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(o9) v(o10) v(o11) v(o12) v(o13) v(vdd) i(Vdd)
.endc

.end
