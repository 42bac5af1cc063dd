* comparator: {{ template }} with {{ sizes }}
{#- a network of parallel strings of series units with a common gate; the strings are one string of
    instances that each carry m = mult = parallel -#}
{%- macro network(prefix, drain, gate, name, parallel, series, rail, bulk) -%}
{%- for part in range(series) %}
x{{ prefix }}_{{ part }} {{ drain if loop.last else prefix ~ "_" ~ (part + 1) }} {{ gate }} {{ rail if loop.first else prefix ~ "_" ~ part }} {{ bulk }} {{ wide(name, parallel) }}
{%- endfor %}
{%- endmacro -%}
{%- macro inverter(name, output, input, p="logic_p", n="logic_n") %}
x{{ name }}_p {{ output }} {{ input }} vdd vdd {{ device(p) }}
x{{ name }}_n {{ output }} {{ input }} vss vss {{ device(n) }}
{%- endmacro -%}
{%- macro nor(name, output, first, second) %}
x{{ name }}_p1 {{ name }}_series {{ first }} vdd vdd {{ device("logic_p") }}
x{{ name }}_p2 {{ output }} {{ second }} {{ name }}_series vdd {{ device("logic_p") }}
x{{ name }}_n1 {{ output }} {{ first }} vss vss {{ device("logic_n") }}
x{{ name }}_n2 {{ output }} {{ second }} vss vss {{ device("logic_n") }}
{%- endmacro -%}
{#- a transmission gate, closed while on is high -#}
{%- macro gate(name, first, second, on, off, n="gate_n", p="gate_p") %}
x{{ name }}_n {{ first }} {{ on }} {{ second }} vss {{ device(n) }}
x{{ name }}_p {{ first }} {{ off }} {{ second }} vdd {{ device(p) }}
{%- endmacro -%}
{#- an auto-zeroed stage: coupling capacitor, inverter amplifier, switch across it -#}
{%- macro stage(name, input, inner, output, capacitor) %}
{%- for unit in range(count(capacitor)) %}
x{{ name }}_capacitor_{{ unit }} {{ input }} {{ inner }} {{ each(capacitor) }}
{%- endfor %}
{{- inverter(name ~ "_amplifier", output, inner, "amplifier_p", "amplifier_n") }}
{{- gate(name ~ "_zero", output, inner, "sample", "sample_b") }}
{%- endmacro -%}
{#- static master-slave flip-flop on the rising edge of clk -#}
{%- macro flip_flop(name, output, input) %}
{{- gate(name ~ "_master_gate", input, name ~ "_master", "clk_b", "clk", "logic_n", "logic_p") }}
{{- inverter(name ~ "_master_forward", name ~ "_master_b", name ~ "_master") }}
{{- inverter(name ~ "_master_back", name ~ "_master_hold", name ~ "_master_b") }}
{{- gate(name ~ "_master_keep", name ~ "_master_hold", name ~ "_master", "clk", "clk_b", "logic_n", "logic_p") }}
{{- gate(name ~ "_slave_gate", name ~ "_master_b", name ~ "_slave", "clk", "clk_b", "logic_n", "logic_p") }}
{{- inverter(name ~ "_slave_forward", name ~ "_slave_b", name ~ "_slave") }}
{{- inverter(name ~ "_slave_back", name ~ "_slave_hold", name ~ "_slave_b") }}
{{- gate(name ~ "_slave_keep", name ~ "_slave_hold", name ~ "_slave", "clk_b", "clk", "logic_n", "logic_p") }}
{{- inverter(name ~ "_output", output, name ~ "_slave_hold") }}
{%- endmacro %}

.subckt comparator in pixel upper lower sample clk above below iref vdd vss

* select and clock phases
{{- inverter("upper_inverter", "upper_b", "upper") }}
{{- inverter("upper_buffer", "upper_d", "upper_b") }}
{{- inverter("lower_inverter", "lower_b", "lower") }}
{{- inverter("lower_buffer", "lower_d", "lower_b") }}
{{- inverter("sample_inverter", "sample_b", "sample") }}
{{- inverter("clk_inverter", "clk_b", "clk") }}

* replica input: iref into its diode network
{{- network("input", "iref", "iref", "replica_n", array.input_parallel, array.input_series, "vss", "vss") }}

* sink replica, steered to pixel while upper is high
{{- network("sink", "sink_drain", "iref", "replica_n", array.output_parallel, array.output_series, "vss", "vss") }}
xsink_pixel pixel upper_d sink_drain vss {{ device("steer") }}
xsink_dump sink_dump upper_b sink_drain vss {{ device("steer") }}
xsink_dump_diode sink_dump sink_dump vdd vdd {{ device("sink_dump_diode") }}

* source replica: a second output network into a pfet diode network, mirrored 1:1 and steered to pixel while lower is high
{{- network("copy", "mirror_gate", "iref", "replica_n", array.output_parallel, array.output_series, "vss", "vss") }}
{{- network("mirror_input", "mirror_gate", "mirror_gate", "replica_p", array.mirror_parallel, array.mirror_series, "vdd", "vdd") }}
{{- network("mirror_output", "source_drain", "mirror_gate", "replica_p", array.mirror_parallel, array.mirror_series, "vdd", "vdd") }}
xsource_pixel pixel lower_d source_drain vss {{ device("steer") }}
xsource_dump source_dump lower_b source_drain vss {{ device("steer") }}
xsource_dump_diode source_dump source_dump vss vss {{ device("source_dump_diode") }}

* auto-zeroed preamplifier, three stages
{{- stage("first", "in", "first_in", "first_out", "input_capacitor") }}
{{- stage("second", "first_out", "second_in", "second_out", "stage_capacitor") }}
{{- stage("third", "second_out", "third_in", "third_out", "stage_capacitor") }}
{{- inverter("slicer", "rose", "third_out") }}
{{- inverter("fall_inverter", "fell", "rose") }}

* gating with the edge selects, then the flip-flops
{{- nor("above_gating", "above_next", "upper_b", "rose") }}
{{- nor("below_gating", "below_next", "lower_b", "fell") }}
{{- flip_flop("above_latch", "above", "above_next") }}
{{- flip_flop("below_latch", "below", "below_next") }}

.ends comparator
