alertbias sourced output noise

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_static.sp

* supply
vdd vdd 0 {vdd}

* awake, out of reset, code 12 on the pins
vpd pd_drive 0 0
vclk clk_drive 0 0
vrst rst_drive 0 {vdd}
vwe we_drive 0 0
vcode code 0 12
xpins vdd code code0 code1 code2 code3 code4 code_pins

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

* noiseless 1 ohm transimpedance, so the output noise voltage reads as current
hsense sense 0 v.xbench.viup 1
rsense_load sense 0 1g

* .noise asks for an input source, which drives nothing here
vnoise_input noise_input 0 dc 0 ac 1

.control
set num_threads=1
noise v(sense) vnoise_input dec 1 100k 100k
setplot noise1
let in_up = 1e12 * onoise_spectrum
echo "in_up_pa = $&in_up"
.endc
.end
