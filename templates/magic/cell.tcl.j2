# {{ cell }}, written by mearung.layout
if {[catch {
    drc off
    cd {{ mag_dir }}

    # GENERATOR CELLS
{%- for var, gencell, params in cells %}
    set params [magic::gencell_defaults {{ gencell }} {{ library }} {{ '{' }}{{ params }}{{ '}' }}]
    set params [{{ library }}::{{ gencell }}_check $params]
    set cells({{ var }}) [magic::gencell_makecell {{ library }}::{{ gencell }} {*}$params]
{%- endfor %}

    load {{ cell }}
    box values 0 0 0 0

    # DEVICES
{%- for name, var, x, y, orient, flat in placements %}
    box values 0 0 0 0
    getcell $cells({{ var }}){% if orient %} {{ orient }}{% endif %} child 0 0 parent {{ x }}um {{ y }}um
    identify {{ name }}
{%- if flat %}
    flatten -doinplace {{ name }}
{%- endif %}
{%- endfor %}

    # WIRING
{%- for layer, x1, y1, x2, y2 in shapes %}
    box values {{ x1 }}um {{ y1 }}um {{ x2 }}um {{ y2 }}um
    paint {{ layer }}
{%- endfor %}

    # PORTS AND LABELS
{%- for name, layer, x1, y1, x2, y2, port in labels %}
    box values {{ x1 }}um {{ y1 }}um {{ x2 }}um {{ y2 }}um
    label {{ name }} c {{ layer }}
{%- if port is not none %}
    port make {{ port }}
{%- endif %}
{%- endfor %}

    select top cell
    writeall force
    gds write {{ gds_path }}
    puts "MEARUNG DONE"
} error]} {
    puts "MEARUNG ERROR: $error"
}
quit -noprompt
