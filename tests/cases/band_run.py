from pathlib import Path

lines = [
    "",
    "Note: No compatibility mode selected!",
    "",
    "",
    "Circuit: * band sweep of the vco macro",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "",
    "Initial Transient Solution",
    "--------------------------",
    "",
    "Node                                   Voltage",
    "----                                   -------",
    "vtune                                        0.2",
    "",
]

# high mode 2.70 GHz at band 0, low mode 10 MHz lower, bands 55 MHz apart
for mode, base, span in (("high", 2.70e9, 80e6), ("low", 2.69e9, 78e6)):
    for band in range(8):
        for vtune in ("0.2", "1.1"):
            freq = base - 55e6 * band + (span if vtune == "1.1" else 0.0)
            lines.append(f"No. of Data Rows : {1200 + band}")
            lines.append(f"period              =  {1 / freq:.6e} from=  1.800000e-08 to=  2.000000e-08")
            lines.append(f"band_point {mode} {band} {vtune} {freq:.6E}")

lines += ["Note: Simulation executed from .control section", ""]
Path(__file__).with_suffix(".log").write_text("\n".join(lines))
