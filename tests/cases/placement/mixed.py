"""Writes mixed.v: ten aon_buf_x2 among kit inverters, flip-flops and iso_and_x1."""

from pathlib import Path


def netlist():
    body, count, net = [], 0, "in"
    inverters = flops = isolators = 0

    def wire():
        nonlocal count
        count += 1
        return f"n{count}"

    for stage in range(10):
        first, buffered, second = wire(), wire(), wire()
        body.append(f"  sg13g2_inv_1 inv_{inverters} (.A({net}), .Y({first}));")
        body.append(f"  aon_buf_x2 aon_{stage} (.A({first}), .X({buffered}));")
        body.append(f"  sg13g2_inv_1 inv_{inverters + 1} (.A({buffered}), .Y({second}));")
        inverters += 2
        net = second
        if stage % 2 == 1 and flops < 6:
            out = wire()
            body.append(f"  sg13g2_dfrbp_1 ff_{flops} (.CLK(clk), .RESET_B(rst_n), .D({net}), .Q({out}), .Q_N());")
            flops, net = flops + 1, out
        if stage % 3 == 2 and isolators < 4:
            out = wire()
            body.append(f"  iso_and_x1 iso_{isolators} (.A({net}), .ISO(iso), .Y({out}));")
            isolators, net = isolators + 1, out
    while flops < 6:
        out = wire()
        body.append(f"  sg13g2_dfrbp_1 ff_{flops} (.CLK(clk), .RESET_B(rst_n), .D({net}), .Q({out}), .Q_N());")
        flops, net = flops + 1, out
    while isolators < 4:
        out = wire()
        body.append(f"  iso_and_x1 iso_{isolators} (.A({net}), .ISO(iso), .Y({out}));")
        isolators, net = isolators + 1, out
    body.append(f"  assign out = {net};")

    lines = ["// Written by tests/cases/placement/mixed.py",
             "module mixed (clk, rst_n, iso, in, out);",
             "  input clk, rst_n, iso, in;",
             "  output out;",
             "  wire " + ", ".join(f"n{number}" for number in range(1, count + 1)) + ";"]
    return "\n".join(lines + body + ["endmodule", ""])


if __name__ == "__main__":
    (Path(__file__).parent / "mixed.v").write_text(netlist())
