# noise.md  the amplifier's noise, an estimate from .noise

## 1 Method

ngspice has no periodic noise analysis, so the stage's noise is an estimate: benches/noise.sp holds
the stage in its amplify phase (benches/amplify.inc, the loop bench's circuit with the loops
closed), runs .noise of the differential output v(outp, outn) from 1 kHz to 10 GHz, integrates it,
and refers it to the input by the stage's gain of 2 (vn_in_uv). It is held against the kT/C noise
of the sampling capacitors, sqrt(2kT/C) with C = Cs + Cf = 1 pF a side at the corner's temperature
(ktc_uv, 91 uV at 27 C). The bench's DC servo resistors carry noisy=0: 1 GOhm on a summing node
would add tens of uV that the stage does not have. The same deck runs the kit's rhigh (w 0.5 um,
l 54 um, as XRD3 of the ota) into 1 pF and prints its integrated noise over sqrt(kT/C): 0.9994 at
typ, so the poly resistors make their thermal noise.

## 2 Result and the budget it misses

`signoff sim signoff/furrow-slew.toml noise --corner typ` on the working tree after 844bebf gave
vn_in_uv 301.9 uV rms on the extracted ota (303.0 with the ota's schematic, `--schematic`),
against 91.0 uV of kT/C: 3.3 times the architecture's noise budget, which wants the ota at no more
than kT/C. Total with kT/C: 315 uV rms at the input. No row of the specification holds noise, so
the budget stands in signoff/pending (budget_noise). Over the four corners, `signoff sim
signoff/furrow-slew.toml noise --samples 0` on a clean clone of 7d107c6 gave 301.9 (typ), 324.4
(slow), 267.2 (slow_cold) and 286.5 uV (fast), 3.2 to 3.4 times kT/C at each corner's temperature.

Table 1 gives the bands of the output noise on the extracted core at typ (uV rms in each band):

| Band | 1k-10k | 10k-100k | 100k-1M | 1M-10M | 10M-100M | 100M-1G | 1G-10G |
|---|---|---|---|---|---|---|---|
| Output, uV | 94 | 91 | 105 | 198 | 439 | 276 | 172 |

Most of it lies inside the closed-loop bandwidth (10 to 100 MHz). The output density is about
60 nV/rtHz from 1 to 30 MHz and rises as flicker below 100 kHz (2.1 uV/rtHz at 1 kHz).

Table 2 gives the largest contributors at 20 MHz, the ota's schematic at typ (ngspice's
per-device noise at one frequency, shares of their sum):

| Device | Role | Share at 20 MHz | Share at 100 kHz |
|---|---|---|---|
| XMTPp, XMTPn | top PMOS sources of the fold, 60/0.5 um | 33 % | 38 % |
| XMSp, XMSn | NMOS sinks, 80/1 um, 160 uA | 30 % | 27 % |
| XM1, XM2 | input pair, 40/0.25 um, 20 uA each | 17 % | 20 % |
| XMPCp, XMPCn | PMOS cascodes | 3 % | 5 % |

## 3 Cause and what would mend it

The sinks carry 160 uA, four times the 40 uA tail, so that the tail boost and the cascode boost
have current to steer; the top sources carry the same less the tail. Their gm is then large against
the weak-inversion pair's, and they dominate the input-referred noise, as in any folded cascode
with a low-current pair. Mending it means lower-gm sources (longer, or degenerated with rhigh), a
larger pair current, or sinks whose extra current comes only with the boost: each moves the
headroom table, the loop margins and the boost window, which were closed at every corner and under
mismatch, and would be a new round of the whole stage. It has not been attempted.
