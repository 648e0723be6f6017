* {{ model }} resistance against length, {{ corner }}
{{ header }}
{%- for length in lengths %}
v{{ loop.index }} a{{ loop.index }} 0 0.1
x{{ loop.index }} a{{ loop.index }} 0 0 {{ model }} l={{ length }}
{%- endfor %}
.control
op
{%- for length in lengths %}
let r{{ loop.index }} = 0.1 / (-i(v{{ loop.index }}))
echo "r{{ loop.index }} = $&r{{ loop.index }}"
{%- endfor %}
.endc
.end
