# noise.md  the amplifier's noise, an estimate from .noise

## 1 Method

ngspice has no periodic noise analysis, so the stage's noise is an estimate: benches/noise.sp holds
the stage in its amplify phase (benches/amplify.inc, the loop bench's circuit with the loops
closed) and runs .noise from 1 kHz to 10 GHz twice:

- at the ota's output pins, v(outp, outn), printed as vn_pin_uv;
- at the next stage's capacitors, the voltage that the next stage holds at the end of phase 2,
  printed as vn_in_uv. The next stage's own switches are taken out of it by the bench's post script
  (scripts/noise_held.py, from ngspice's per-device integrated noise), because their kT/C is that
  stage's own budget.

Both are referred to the input by the gain of 2 and held against the kT/C noise of the sampling
capacitors, sqrt(2kT/C) with C = Cs + Cf = 1 pF a side at the corner's temperature (ktc_uv). The
project row noise_total holds sqrt(vn_in_uv² + ktc_uv²) under 170 uV rms at every corner: the
quantization noise of a 10-bit converter over the 0.6 V differential input range (586 uV/sqrt(12)).
The bench's DC servo resistors carry noisy=0, and the kit's rhigh makes its thermal noise in
.noise (0.9994 of kT/C into 1 pF).

The held figure is the one that reaches a conversion. Above a few hundred MHz the ota's output pin
sees the next stage's capacitors only through their switches, so the pin's noise stays flat to
10 GHz (about 2.5 nV/rtHz at the output, 73 uV of the 156 uV at slow in the second-round stage
lies above 1 GHz), while the held voltage is band-limited by the switches' resistance into 1 pF.
The pin figure is kept in the bench's output for comparison with the first round.

## 2 The noise law and its floor

In closed loop a two-stage Miller amplifier integrates its first stage's noise over the loop's
bandwidth, so at a held crossover fc = β·gm1/(2π·Cc) the output noise is about kT·n_f/(β·Cc), with
n_f = 1 + (gm_top + gm_sink)/gm1 the fold's gm over the input pair's. Three levers remain:

| Lever | Limit |
|---|---|
| Cc and gm1 together (same fc) | power: gm1 in weak inversion costs current in proportion |
| n_f, through the fold's gm/I | headroom: sink and cascode fit under o1 (0.43 to 0.47 V), top source and PMOS cascode above it |
| n_f, through the fold's current | the boost: the rising side's Cc current comes out of the top source, so I_top ≥ (r/2)·I_tail + I_c,min |
| β = Cf/(Cs + Cf + Cin) | a wider pair adds gate capacitance to the summing node |

The floor that the boost sets: with a boosted slew current of r times the tail, the top source
carries at least (r/2)·I_tail plus the cascodes' least current, and the sink that plus half the
tail. At gm/I of 6 for the top source and 10 for the sink, against 21 for the pair in weak
inversion, r = 3 gives n_f ≥ 1 + (6·1.6 + 10·2.1)/10.5 = 3.9. The first round had n_f = 9.5
(its sinks at gm/I 13.6 carrying four times the tail for a r = 4 boost).

The pair's input capacitance costs β: at 80 uA a side the pair (160/0.25 um) has Cgg = 151 fF
against 38 fF in the first round, so β falls from 0.48 to 0.43, 10 % of the noise power. A shorter
pair would give some of it back at the cost of offset.

## 3 Second round

Table 1 gives the first stage of each round (schematic, typ, operating point of the noise bench).

| | First round | Second round |
|---|---|---|
| Tail | 40 uA | 160 uA |
| Input pair gm, each side | 0.47 mS | 1.85 mS |
| Sink current, gm | 186 uA, 2.54 mS | 417 uA, 3.98 mS |
| Top source current, gm | 164 uA, 1.44 mS | 330 uA, 2.12 mS |
| NMOS cascodes | two (fold node, x) | one (x is the fold node) |
| Cc | 0.72 pF | 2.9 pF |
| Boost, tail and cascode stage | 1.5 and 1.5 x tail | 1 and 1 x tail |
| n_f from the gm | 9.5 | 4.3 |

The lower NMOS cascode is gone: its 0.13 V went to the sink, which now has its own gate line (vbns,
4 uA/um against the 2 uA/um of vbn) and runs at gm/I near 10 with 0.05 V in hand at slow. The top
sources run at gm/I of 6 with 0.4 V across them, which the lower vbpc (vdd - 1.05 V) gives.

Table 2 gives the share of the stage's own held noise by device group (schematic, typ, ngspice's
per-device integrated noise, the next stage's switches left out).

| Group | First round | Second round |
|---|---|---|
| Top sources | 47 % | 30 % |
| Sinks | 36 % | 30 % |
| Input pair | 12 % | 29 % |
| Output stage | 2 % | 5 % |
| Switches of this stage | 1 % | 3 % |
| Cascodes and the rest | 2 % | 3 % |

Table 3 gives the noise at the four corners on the extracted ota (`signoff sim
signoff/furrow-slew.toml noise --samples 0`; first round on a copy of 36e01e0 with the new bench,
second round on the working tree of 38b5896), uV rms at the input.

| Corner | kT/C | First round, held | First round, total | Second round, held | Second round, total | Second round, at the pins |
|---|---|---|---|---|---|---|
| typ | 91.0 | 260.1 | 275.6 | 112.6 | 144.8 | 144.5 |
| slow | 99.4 | 255.7 | 274.4 | 104.3 | 144.1 | 154.6 |
| slow_cold | 83.6 | 194.7 | 211.9 | 81.6 | 116.8 | 128.3 |
| fast | 83.6 | 260.6 | 273.7 | 125.4 | 150.7 | 144.2 |

The row noise_total (170 uV) is met at every corner, with 11 % to 31 % of room. The amplifier
alone still exceeds the architecture's budget of kT/C at typ and fast (budget_noise in
signoff/pending). The next stage's own switches add 40 to 49 uV at the input, which belongs to that
stage's kT/C.

## 4 Attempts

Each step was run on the ota's schematic at typ unless named (noise at the pins, the figure of the
first round's bench):

| Step | Pins, uV | Outcome |
|---|---|---|
| Tail 120 uA, pair 120/0.25 um, Cc 2.2 pF, top sources at gm/I 4 | 175 | o1 17 mV under vo1ref: CMFB1's diode ratio had to follow the top sources |
| The lower cascode removed, sinks on their own line | 166 | sinks still 34 % |
| Tail 160 uA, Cc 2.9 pF | 140 (156 at slow) | at slow the upper cascode and the top sources in triode: the sinks needed 0.37 V |
| Sink line at 4 uA/um, top sources 96/1 um | 150 (161 at slow) | every device in saturation at the four corners; kept |
| Fold trimmed to I_top = 2.1 x tail | 162 at slow | no gain: the fold's share fell, the output stage's did not |
| 300 Ohm in series with Cc | 201 at slow | worse: the resistor's own noise reaches the output |

The pins' figure does not reach 140 uV at slow within 2.4 mW: a third of it lies above 300 MHz,
where the x node's noise current reaches the output through Cc and the output pin is isolated from
its load by the next stage's switches. The held figure is the one that the next stage converts.
