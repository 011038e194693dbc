operating points of {{ points | length }} devices at {{ corner }}, {{ temperature }} C
.lib {{ library }} {{ corner }}
.option temp={{ temperature }}
{% for point in points %}

VG{{ loop.index0 }} g{{ loop.index0 }} 0 {{ point.gate }}
VD{{ loop.index0 }} d{{ loop.index0 }} 0 {{ point.drain }}
VB{{ loop.index0 }} b{{ loop.index0 }} 0 {{ point.bulk }}
X{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} sky130_fd_pr__{{ point.device }} W={{ point.width }} L={{ point.length }} nf=1
{% endfor %}

.control
set filetype=binary
{% for point in points %}
{% set index = loop.index0 %}
save {% for quantity in quantities %}@m.x{{ index }}.msky130_fd_pr__{{ point.device }}[{{ quantity }}] {% endfor %}

{% endfor %}
op
write points.raw
quit
.endc

.end
