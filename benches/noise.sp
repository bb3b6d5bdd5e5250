alertbias sourced output noise

.include ../cir/up_mirror.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply and reference
vdd vdd 0 {vdd}
vidd vdd vdd_macro 0
xsource vdd iref_source reference_source
viref iref_source iref 0

* awake
vpd pd_drive 0 0
rpd pd_drive pd 1k

xdut vdd_macro 0 iref pd out_up out_dn out_5u out_2u5 alertbias

* ammeters and loads
viup out_up load_up 0
vidn load_dn out_dn 0
vi5u load_5u out_5u 0
vi2u5 load_2u5 out_2u5 0
xloads vdd 0 load_up load_dn load_5u load_2u5 output_loads

* noiseless 1 ohm transimpedance, so the output noise voltage reads as current
hsense sense 0 viup 1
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
