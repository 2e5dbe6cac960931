# ---------------------------------------------------------------------------
# power.py: leakage and internal power groups, power templates
# ---------------------------------------------------------------------------

import re


class PowerError(Exception):
    pass


def _number(value):
    return f"{value:.7g}"


def _row(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


def output_template_name(n1, n2):
    return f"power_template_{n1}x{n2}"


def input_template_name(n):
    return f"power_inputs_{n}"


# ---------------------------------------------------------------------------
# cell groups
# ---------------------------------------------------------------------------

def leakage_lines(power, indent=8):
    """leakage_power per state and their mean; default_cell_leakage_power is never written."""
    pad = " " * indent
    lines = [f"{pad}cell_leakage_power : {_number(power.leakage.mean)};"]
    for when, value in power.leakage.states:
        lines += [f"{pad}leakage_power () {{", f'{pad}    when : "{when}";', f"{pad}    value : {_number(value)};",
                  f"{pad}}}"]
    return lines


def input_lines(power, pin, indent=12):
    """One internal_power group per state the pin was toggled in, each with its when."""
    pad = " " * indent
    lines = []
    for entry in power.pins.get(pin, []):
        if not entry.when:
            raise PowerError(f"pin {pin}: an input energy state has no when condition")
        name = input_template_name(len(entry.index_1))
        lines += [f"{pad}internal_power () {{", f'{pad}    when : "{entry.when}";']
        for edge, values in (("rise_power", entry.rise), ("fall_power", entry.fall)):
            lines += [f'{pad}    {edge} ("{name}") {{', f"{pad}        index_1 ({_row(entry.index_1)});",
                      f"{pad}        values ({_row(values)});", f"{pad}    }}"]
        lines.append(f"{pad}}}")
    return lines


def _table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{', f"{pad}    index_1 ({_row(index_1)});",
             f"{pad}    index_2 ({_row(index_2)});", f"{pad}    values ( \\"]
    for k, row in enumerate(values):
        lines.append(f"{pad}        {_row(row)}" + (", \\" if k < len(values) - 1 else " \\"))
    return lines + [f"{pad}    );", f"{pad}}}"]


def output_lines(power, results, indent=12):
    """One internal_power group per arc of the pin and side state, on the arc's final grid.

    An arc with several states gets each state's group with its when, as its timing groups do."""
    pad = " " * indent
    lines = []
    for result in results:
        groups = power.arcs.get(result.arc.name)
        if not groups:
            continue
        if len(groups) != len(result.groups):
            raise PowerError(f"{result.cell} {result.arc.name}: {len(groups)} energy groups for "
                             f"{len(result.groups)} side states")
        several = len(result.arc.states) > 1
        template = output_template_name(len(result.index_1), len(result.index_2))
        for group, tables in zip(result.groups, groups):
            lines += [f"{pad}internal_power () {{", f'{pad}    related_pin : "{result.arc.related_pin}";']
            if several:
                lines.append(f'{pad}    when : "{group.state.when}";')
            for name in ("rise_power", "fall_power"):
                if name in tables:
                    lines += _table(name, template, result.index_1, result.index_2, tables[name], indent + 4)
            lines.append(f"{pad}}}")
    return lines


# ---------------------------------------------------------------------------
# header
# ---------------------------------------------------------------------------

def template_lines(cell_texts, indent=4):
    """power_lut_template groups for every power table size the cells use."""
    pad = " " * indent
    outputs, inputs = set(), set()
    for text in cell_texts:
        outputs.update((int(a), int(b)) for a, b in re.findall(r'"power_template_(\d+)x(\d+)"', text))
        inputs.update(int(n) for n in re.findall(r'"power_inputs_(\d+)"', text))
    lines = []
    for n in sorted(inputs):
        lines += [f'{pad}power_lut_template ("{input_template_name(n)}") {{',
                  f"{pad}    variable_1 : input_transition_time;",
                  f'{pad}    index_1 ("{", ".join(str(k + 1) for k in range(n))}");', f"{pad}}}"]
    for n1, n2 in sorted(outputs):
        lines += [f'{pad}power_lut_template ("{output_template_name(n1, n2)}") {{',
                  f"{pad}    variable_1 : input_transition_time;",
                  f"{pad}    variable_2 : total_output_net_capacitance;",
                  f'{pad}    index_1 ("{", ".join(str(k + 1) for k in range(n1))}");',
                  f'{pad}    index_2 ("{", ".join(str(k + 1) for k in range(n2))}");', f"{pad}}}"]
    return lines
