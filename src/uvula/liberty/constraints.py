# ---------------------------------------------------------------------------
# constraints.py: Liberty timing groups of constraint tables
# ---------------------------------------------------------------------------

import re

ORDER = ("rise_constraint", "fall_constraint")


def number(value):
    return f"{value:.7g}"


def quoted(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def template_name(n1, n2=None):
    return f"constraint_template_{n1}x{n2}" if n2 else f"pulse_template_{n1}"


def table_lines(result, indent):
    pad = " " * indent
    n2 = len(result.index_2) if result.index_2 is not None else None
    lines = [f'{pad}{result.table} ("{template_name(len(result.index_1), n2)}") {{',
             f"{pad}    index_1 ({quoted(result.index_1)});"]
    if result.index_2 is None:
        lines.append(f"{pad}    values ({quoted(result.values)});")
    else:
        lines += [f"{pad}    index_2 ({quoted(result.index_2)});", f"{pad}    values ( \\"]
        rows = list(result.values)
        lines += [f"{pad}        {quoted(row)}" + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
        lines.append(f"{pad}    );")
    return lines + [f"{pad}}}"]


def pin_lines(pin, results):
    """Timing groups of the constraints whose constrained pin is `pin`, one per timing type."""
    groups = {}
    for result in results:
        c = result.constraint
        if c.pin == pin:
            groups.setdefault((c.related_pin, c.timing_type, c.output if c.kind == "pulse" else None), []).append(result)
    lines = []
    for (related, timing_type, output), members in sorted(groups.items()):
        lines += ["            timing () {", f'                related_pin : "{related}";']
        if output:
            lines.append(f'                related_output_pin : "{output}";')
        lines.append(f'                timing_type : "{timing_type}";')
        for result in sorted(members, key=lambda r: ORDER.index(r.table)):
            lines += table_lines(result, 16)
        lines.append("            }")
    return lines


def template_lines(text):
    """lu_table_template groups for every constraint template a library text names."""
    lines = []
    for n1, n2 in sorted({(int(a), int(b)) for a, b in re.findall(r'"constraint_template_(\d+)x(\d+)"', text)}):
        lines += [f'    lu_table_template ("{template_name(n1, n2)}") {{',
                  "        variable_1 : related_pin_transition;", "        variable_2 : constrained_pin_transition;",
                  f'        index_1 ("{", ".join(str(k + 1) for k in range(n1))}");',
                  f'        index_2 ("{", ".join(str(k + 1) for k in range(n2))}");', "    }"]
    for n1 in sorted({int(a) for a in re.findall(r'"pulse_template_(\d+)"', text)}):
        lines += [f'    lu_table_template ("{template_name(n1)}") {{', "        variable_1 : related_pin_transition;",
                  f'        index_1 ("{", ".join(str(k + 1) for k in range(n1))}");', "    }"]
    return lines
