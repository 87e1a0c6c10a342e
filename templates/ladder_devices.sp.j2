* ladder devices at {{ corner }}: {% if leakage %}junction leakage{% else %}tree switches, trim-current sources and decoder leakage{% endif %}; written by artrim size from templates/ladder_devices.sp.j2
{%- for card in models %}
{{ card }}
{%- endfor %}
.temp 27
.option gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply and bias reference, as bufcore draws it
VDD vdd 0 {{ supplies[0] }}
IBIAS ibias 0 {{ bias }}
XREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L={{ reference.length }} W={{ reference.width }} nf=1 mult={{ reference.fingers }} m={{ reference.fingers }}

{%- if leakage %}
* switches turned off, their drains held at the lowest tap for the junction leakage
VTAP tap 0 {{ leak_tap }}
{%- for switch in switches %}
VLEAK{{ loop.index0 }} tap drain{{ loop.index0 }} 0
XLEAK{{ loop.index0 }} drain{{ loop.index0 }} vdd tap vdd sky130_fd_pr__pfet_01v8 L={{ switch.length }} W={{ switch.width }} nf=1 mult=1 m=1 {{ switch.junctions }}
{%- endfor %}

* trimmed input device, its well at the bottom of the coarse span
VPAIRSOURCE pairsource 0 {{ pair.source }}
VPAIRDRAIN pairdrain 0 {{ pair.drain }}
VPAIRGATE pairgate 0 {{ pair.gate }}
VPAIRBODY pairwell 0 {{ pair.body }}
XPAIR pairdrain pairgate pairsource pairwell sky130_fd_pr__pfet_01v8 L={{ pair.length }} W={{ pair.width }} nf=1 mult={{ pair.fingers }} m={{ pair.fingers }} {{ pair.junctions }}

.control
set num_threads=1
* leakage at the highest supply, with a gmin far below the junctions' own conductance; this deck is kept
* apart from the other, which does not converge with so small a gmin
option gmin=1e-18 abstol=1e-18
alter vdd dc = {{ supplies[-1] }}
{%- for temperature in temperatures %}
option temp = {{ temperature }}
op
echo "ladder-devices leak {{ temperature }}{% for switch in switches %} $&i(vleak{{ loop.index0 }}){% endfor %} $&i(vpairbody)"
{%- endfor %}
echo "ladder-devices: done"
.endc
.end
{%- else %}
* trim-current sources, their drains at the top of the coarse string
VTOP top 0 1.2
{%- for source in sources %}
VSOURCE{{ loop.index0 }} top source{{ loop.index0 }} 0
XSOURCE{{ loop.index0 }} source{{ loop.index0 }} ibias vdd vdd sky130_fd_pr__pfet_01v8 L={{ source.length }} W={{ source.width }} nf=1 mult=1 m=1
{%- endfor %}

* tree switches, gate at 0 V, 1 mV across, well at VDD
VTAP tap 0 1.0
{%- for switch in switches %}
VSWITCH{{ loop.index0 }} end{{ loop.index0 }} tap -1m
XSWITCH{{ loop.index0 }} end{{ loop.index0 }} 0 tap vdd sky130_fd_pr__pfet_01v8 L={{ switch.length }} W={{ switch.width }} nf=1 mult=1 m=1
{%- endfor %}

* decoder gates on a supply of their own, for their leakage
VLOGIC logic 0 {{ supplies[1] }}
VINPUTA inputa 0 0
VINPUTB inputb 0 0
XINVERTERP inverted inputa logic logic sky130_fd_pr__pfet_01v8 L={{ logic.MINVP.length }} W={{ logic.MINVP.width }} nf=1 mult=1 m=1
XINVERTERN inverted inputa 0 0 sky130_fd_pr__nfet_01v8 L={{ logic.MINVN.length }} W={{ logic.MINVN.width }} nf=1 mult=1 m=1
XNANDPA nand inputa logic logic sky130_fd_pr__pfet_01v8 L={{ logic.MNANDP.length }} W={{ logic.MNANDP.width }} nf=1 mult=1 m=1
XNANDPB nand inputb logic logic sky130_fd_pr__pfet_01v8 L={{ logic.MNANDP.length }} W={{ logic.MNANDP.width }} nf=1 mult=1 m=1
XNANDNA nand inputa stack 0 sky130_fd_pr__nfet_01v8 L={{ logic.MNANDN.length }} W={{ logic.MNANDN.width }} nf=1 mult=1 m=1
XNANDNB stack inputb 0 0 sky130_fd_pr__nfet_01v8 L={{ logic.MNANDN.length }} W={{ logic.MNANDN.width }} nf=1 mult=1 m=1

.control
set num_threads=1
{%- for vdd in supplies %}

* supply {{ vdd }} V
echo "ladder-devices: {{ corner }}: supply {{ vdd }} V"
alter vdd dc = {{ vdd }}
{%- for voltage in taps %}
alter vtap dc = {{ voltage }}
op
echo "ladder-devices switch {{ vdd }} {{ voltage }}{% for switch in switches %} $&i(vswitch{{ loop.index0 }}){% endfor %}"
{%- endfor %}
{%- for voltage in tops %}
alter vtop dc = {{ voltage }}
op
echo "ladder-devices source {{ vdd }} {{ voltage }}{% for source in sources %} $&i(vsource{{ loop.index0 }}){% endfor %}"
{%- endfor %}
{%- endfor %}

* decoder leakage at the nominal supply, one inverter and one NAND2 in each input state
{%- for first, second in ((0, 0), (0, 1), (1, 0), (1, 1)) %}
alter vinputa dc = {{ first * supplies[1] }}
alter vinputb dc = {{ second * supplies[1] }}
op
echo "ladder-devices logic {{ first }} {{ second }} $&i(vlogic)"
{%- endfor %}

echo "ladder-devices: done"
.endc
.end
{%- endif %}
