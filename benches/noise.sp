*-------------------------------------------------------------------------------
* noise.sp  amplifier noise in the amplify phase, an estimate from .noise
*-------------------------------------------------------------------------------
.include benches/amplify.inc

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* corner temperature
Btemp     tk        0         v={temper + 273.15}

* the next stage's held voltages, as one differential pair of nodes for .noise
Eheldp    heldp     0         ldp       topp      1
Eheldn    heldn     0         ldn       topn      1

* poly resistor check: the kit's rhigh (as XRD3 of the ota) into 1 pF makes kT/C if it is noisy
Vrchk     ra        0         dc 0  ac 1
XRchk     ra        rb        0     rhigh  w=0.5u  l=54u
Crchk     rb        0         1p

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
* kT/C of the sampling capacitors, Cs + Cf = 1 pF a side, differential at the input
op
set op_plot = $curplot
let k_boltzmann = 1.380649e-23
let ktc_uv      = sqrt(2*k_boltzmann*v(tk)/1e-12)*1e6
let ktc_1p_v    = sqrt(k_boltzmann*v(tk)/1e-12)

* amplifier at its output pins, 1 kHz to 10 GHz, referred to the input by the gain of 2
noise v(outp,outn) vdp dec 20 1k 10G
set pin_plot = $curplot

* Held by the next stage: the voltage across its capacitors, which its switches band-limit. Each
* device's share goes to a file, and the post script takes the next stage's own switches out.
noise v(heldp,heldn) vdp dec 20 1k 10G 1
set width=400
print all > noise_held.txt

* poly resistor check
noise v(rb) vrchk dec 20 1 1T
set check_plot = $curplot

setplot new
let ktc_uv          = {$op_plot}.ktc_uv
let vn_pin_uv       = {$pin_plot}.onoise_total*1e6/2
let pin_total_uv    = sqrt(vn_pin_uv^2 + ktc_uv^2)
let rhigh_ktc_ratio = {$check_plot}.onoise_total/{$op_plot}.ktc_1p_v
print ktc_uv > noise_ktc.txt
print vn_pin_uv ktc_uv pin_total_uv rhigh_ktc_ratio
.endc
.end
