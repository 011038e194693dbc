gm/ID tables of {{ devices | join(", ") }} at {{ corner }}
.lib {{ library }} {{ corner }}

VGS vgs 0 0
{% for instance in instances %}

E{{ instance.name }} g{{ instance.name }} 0 vgs 0 {{ instance.sign }}
VD{{ instance.name }} d{{ instance.name }} 0 0
VB{{ instance.name }} b{{ instance.name }} 0 0
X{{ instance.name }} d{{ instance.name }} g{{ instance.name }} 0 b{{ instance.name }} sky130_fd_pr__{{ instance.device }} W={{ instance.width }} L={{ instance.length }} nf=1
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
{% for instance in instances %}
save {% for quantity in quantities %}@m.x{{ instance.name }}.msky130_fd_pr__{{ instance.device }}[{{ quantity }}] {% endfor %}

{% endfor %}
{% for step in steps %}

option temp={{ step.temp }}
{% for instance in instances %}
alter vd{{ instance.name }} dc={{ step.drains[instance.name] }}
alter vb{{ instance.name }} dc={{ step.bulks[instance.name] }}
{% endfor %}
dc vgs {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }}
{% for instance in instances %}
wrdata {{ step.stem }}_{{ instance.name }}.txt {% for quantity in quantities %}@m.x{{ instance.name }}.msky130_fd_pr__{{ instance.device }}[{{ quantity }}] {% endfor %}

{% endfor %}
destroy all
{% endfor %}
quit
.endc

.end
