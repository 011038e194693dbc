gm/ID tables of {{ devices | join(", ") }} at {{ corner }}
.lib {{ library }} {{ corner }}

VGS gn 0 0
EGP gp 0 gn 0 -1
VBN bn 0 0
VBP bp 0 0
{% for device in devices %}
VD{{ loop.index0 }} d{{ loop.index0 }} 0 0
{% endfor %}

{% for instance in instances %}
X{{ instance.name }} {{ instance.drain }} {{ instance.gate }} 0 {{ instance.bulk }} sky130_fd_pr__{{ instance.device }} W={{ instance.width }} L={{ instance.length }} nf=1
{% endfor %}

.control
set filetype=binary
{# ngspice drops a save line that holds too many vectors, so each instance gets its own #}
{% for instance in instances %}
save {% for quantity in quantities %}@m.x{{ instance.name }}.msky130_fd_pr__{{ instance.device }}[{{ quantity }}] {% endfor %}

{% endfor %}
{% for step in steps %}

option temp={{ step.temp }}
alter vbn dc={{ step.vbn }}
alter vbp dc={{ step.vbp }}
{% for source, value in step.drains.items() %}
alter {{ source }} dc={{ value }}
{% endfor %}
dc vgs {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }}
write {{ step.stem }}.raw
destroy all
{% endfor %}
quit
.endc

.end
