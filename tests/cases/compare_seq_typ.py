"""Writes compare_seq_typ.lib beside this file, the flip-flop test Liberty with linear tables."""

from pathlib import Path

SLEWS = (0.0186, 0.0966, 0.3294)
LOADS = (0.001, 0.0234, 0.0648)


def load_table(a, b, c):
    """Values of a + b L + c s, slews down and loads across."""
    return [[a + b * load + c * slew for load in LOADS] for slew in SLEWS]


def check_table(a, b, c):
    """Values of a + b sc + c sr, the checked pin's slews down and the related pin's across."""
    return [[a + b * checked + c * related for related in SLEWS] for checked in SLEWS]


def slew_row(a, c):
    return [[a + c * slew for slew in SLEWS]]


out = []


def line(depth, text):
    out.append("  " * depth + text)


def table(depth, kind, template, values):
    line(depth, f"{kind} ({template}) {{")
    line(depth + 1, "values ( \\")
    body = [", ".join(f"{value:.6f}" for value in row) for row in values]
    for number, row in enumerate(body):
        line(depth + 2, f'"{row}"' + (", \\" if number < len(body) - 1 else " \\"))
    line(depth + 1, ");")
    line(depth, "}")


def timing(depth, related, kind, sense=None, when=None, tables=()):
    line(depth, "timing () {")
    line(depth + 1, f'related_pin : "{related}";')
    if sense:
        line(depth + 1, f"timing_sense : {sense};")
    line(depth + 1, f"timing_type : {kind};")
    if when:
        line(depth + 1, f'when : "{when}";')
    for name, template, values in tables:
        table(depth + 1, name, template, values)
    line(depth, "}")


def power(depth, related=None, supply=None, when=None, tables=(), scalar=()):
    line(depth, "internal_power () {")
    if related:
        line(depth + 1, f'related_pin : "{related}";')
    if supply:
        line(depth + 1, f"related_pg_pin : {supply};")
    if when:
        line(depth + 1, f'when : "{when}";')
    for name in scalar:
        line(depth + 1, f"{name} (scalar) {{")
        line(depth + 2, 'values ("0");')
        line(depth + 1, "}")
    for name, template, values in tables:
        table(depth + 1, name, template, values)
    line(depth, "}")


def flop(name, figures):
    line(1, f"cell ({name}) {{")
    line(2, f"area : {figures['area']};")
    line(2, f"cell_leakage_power : {figures['leak']};")
    line(2, "ff (IQ, IQN) {")
    line(3, 'clocked_on : "CLK";')
    line(3, 'next_state : "D";')
    line(3, f'clear : "{figures["clear"]}";')
    line(2, "}")
    # clock
    line(2, "pin (CLK) {")
    line(3, "direction : input;")
    line(3, "clock : true;")
    line(3, f"capacitance : {figures['cap']['CLK']};")
    timing(3, "CLK", "min_pulse_width", tables=[("rise_constraint", "width_3", slew_row(*figures["mpw_clk_high"])),
                                                 ("fall_constraint", "width_3", slew_row(*figures["mpw_clk_low"]))])
    for when, rise, fall in figures["clock_power"]:
        tables = [("fall_power", "passive_3", slew_row(*fall))]
        scalar = ()
        if rise is None:
            scalar = ("rise_power",)
        else:
            tables.insert(0, ("rise_power", "passive_3", slew_row(*rise)))
        power(3, supply=figures.get("supply"), when=when, tables=tables, scalar=scalar)
    line(2, "}")
    # data
    line(2, "pin (D) {")
    line(3, "direction : input;")
    line(3, f"capacitance : {figures['cap']['D']};")
    for kind in ("setup_rising", "hold_rising"):
        rise, fall = figures[kind]
        timing(3, "CLK", kind, tables=[("rise_constraint", "constraint_3x3", check_table(*rise)),
                                       ("fall_constraint", "constraint_3x3", check_table(*fall))])
    line(2, "}")
    # clear
    line(2, "pin (RESET_B) {")
    line(3, "direction : input;")
    line(3, f"capacitance : {figures['cap']['RESET_B']};")
    for kind in ("recovery_rising", "removal_rising"):
        timing(3, "CLK", kind, tables=[("rise_constraint", "constraint_3x3", check_table(*figures[kind]))])
    timing(3, "RESET_B", "min_pulse_width", tables=[("fall_constraint", "width_3", slew_row(*figures["mpw_clear_low"]))])
    line(2, "}")
    if "RETN" in figures["cap"]:
        line(2, "pin (RETN) {")
        line(3, "direction : input;")
        line(3, "retention_pin (save_restore, 1);")
        line(3, f"capacitance : {figures['cap']['RETN']};")
        line(2, "}")
    # outputs
    line(2, "pin (Q) {")
    line(3, "direction : output;")
    line(3, 'function : "IQ";')
    timing(3, "CLK", "rising_edge", "non_unate", tables=[
        ("cell_rise", "delay_3x3", load_table(*figures["clk_q_rise"])), ("rise_transition", "delay_3x3", load_table(*figures["clk_q_rise_slew"])),
        ("cell_fall", "delay_3x3", load_table(*figures["clk_q_fall"])), ("fall_transition", "delay_3x3", load_table(*figures["clk_q_fall_slew"]))])
    timing(3, "RESET_B", "clear", "positive_unate", tables=[
        ("cell_fall", "delay_3x3", load_table(*figures["clear_q"])), ("fall_transition", "delay_3x3", load_table(0.016, 1.5, 0.05))])
    if "retn_q" in figures:
        timing(3, "RETN", "clear", "negative_unate", tables=[
            ("cell_fall", "delay_3x3", load_table(*figures["retn_q"])), ("fall_transition", "delay_3x3", load_table(0.016, 1.5, 0.05))])
    power(3, "CLK", figures.get("supply"), tables=[("rise_power", "power_3x3", load_table(*figures["clk_q_power"][0])),
                                             ("fall_power", "power_3x3", load_table(*figures["clk_q_power"][1]))])
    power(3, "RESET_B", figures.get("supply"), tables=[("fall_power", "power_3x3", load_table(*figures["clear_power"]))],
          scalar=("rise_power",) if figures.get("kit_style") else ())
    if "retn_q" in figures:
        power(3, "RETN", figures.get("supply"), tables=[("fall_power", "power_3x3", load_table(*figures["retn_power"]))])
    line(2, "}")
    if figures.get("kit_style"):
        line(2, "pin (Q_N) {")
        line(3, "direction : output;")
        line(3, 'function : "IQN";')
        timing(3, "CLK", "rising_edge", "non_unate", tables=[
            ("cell_rise", "delay_3x3", load_table(0.25, 3, 0.1)), ("rise_transition", "delay_3x3", load_table(0.02, 2, 0.1)),
            ("cell_fall", "delay_3x3", load_table(0.23, 2, 0.1)), ("fall_transition", "delay_3x3", load_table(0.015, 1.5, 0.05))])
        timing(3, "RESET_B", "preset", "negative_unate", tables=[
            ("cell_rise", "delay_3x3", load_table(0.3, 3, 0.2)), ("rise_transition", "delay_3x3", load_table(0.02, 2, 0.1))])
        line(2, "}")
    line(1, "}")


ours = {
    "area": 101.6064, "leak": 790.0, "clear": "!RESET_B&RETN", "supply": "VDDV",
    "cap": {"CLK": 0.0038, "D": 0.0028, "RESET_B": 0.0030, "RETN": 0.0051},
    "mpw_clk_high": (0.15, 0.2), "mpw_clk_low": (0.07, 0.1), "mpw_clear_low": (0.18, 0.3),
    "setup_rising": ((0.005, 0.3, -0.2), (0.02, 0.3, -0.1)),
    "hold_rising": ((-0.004, -0.3, 0.2), (-0.02, -0.3, 0.1)),
    "recovery_rising": (-0.015, 0.4, -0.3), "removal_rising": (0.016, -0.4, 0.3),
    "clk_q_rise": (0.30, 3.0, 0.1), "clk_q_rise_slew": (0.022, 2.0, 0.02),
    "clk_q_fall": (0.28, 2.0, 0.1), "clk_q_fall_slew": (0.023, 1.6, 0.02),
    "clear_q": (0.32, 2.0, 0.2), "retn_q": (0.36, 2.0, 0.3),
    "clk_q_power": ((0.035, 0.01, 0.01), (0.031, 0.01, 0.01)),
    "clear_power": (0.043, 0.01, 0.01), "retn_power": (0.034, 0.01, 0.01),
    # hidden clock energy: Q held at 1, Q held at 0, the toggling states, and the clear
    "clock_power": [("RESET_B&D&Q", (0.0077, 0.01), (0.0138, 0.01)),
                    ("RESET_B&!D&!Q", (0.0085, 0.01), (0.0140, 0.01)),
                    ("RESET_B&D&!Q", (0.0, 0.0), (0.0175, 0.01)),
                    ("RESET_B&!D&Q", (0.0, 0.0), (0.0228, 0.01)),
                    ("!RESET_B", (0.0106, 0.01), (0.0112, 0.01))],
}
peer = {
    "area": 52.6176, "leak": 500.0, "clear": "!RESET_B", "kit_style": True,
    "cap": {"CLK": 0.0028, "D": 0.0015, "RESET_B": 0.0051},
    "mpw_clk_high": (0.16, 0.3), "mpw_clk_low": (0.16, 0.25), "mpw_clear_low": (0.14, 0.3),
    "setup_rising": ((0.11, 0.3, -0.1), (0.10, 0.2, -0.05)),
    "hold_rising": ((-0.06, -0.2, 0.1), (-0.03, -0.1, 0.05)),
    "recovery_rising": (0.12, 0.3, 0.1), "removal_rising": (-0.10, -0.3, -0.1),
    "clk_q_rise": (0.20, 3.0, 0.1), "clk_q_rise_slew": (0.02, 2.0, 0.1),
    "clk_q_fall": (0.18, 2.0, 0.1), "clk_q_fall_slew": (0.015, 1.5, 0.05),
    "clear_q": (0.25, 2.0, 0.2),
    "clk_q_power": ((0.030, 0.01, 0.01), (0.028, 0.01, 0.01)),
    "clear_power": (0.025, 0.01, 0.01),
    # kit style: Q_N in every when, a scalar where Q toggles, and a default group
    "clock_power": [("(D * RESET_B * Q * !Q_N)", (0.010, 0.01), (0.012, 0.01)),
                    ("(D * RESET_B * !Q * Q_N)", None, (0.016, 0.01)),
                    ("(!D * RESET_B * !Q * Q_N)", (0.008, 0.01), (0.009, 0.01)),
                    ("(!D * RESET_B * Q * !Q_N)", None, (0.016, 0.01)),
                    (None, (0.020, 0.0), (0.020, 0.0))],
}

header = """/* Test Liberty for the flip-flop comparison, written by tests/cases/compare_seq_typ.py. Every table is linear in its slews and load, so any point can be worked by hand. */
library (compare_seq_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294");
  }"""
out.append(header)
flop("rdffr_x1", ours)
flop("sg13g2_dfrbp_1", peer)
out.append("""  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0028;
    }
  }
}""")
(Path(__file__).resolve().parent / "compare_seq_typ.lib").write_text("\n".join(out) + "\n")
