# ----------------------------------------------------------------------------
# pins.py    serializer clock load against the kit's cells and Liberty
# ----------------------------------------------------------------------------
"""The loop bench loads clk_out with the input stage of the serializer's
four clock pins. This bench drives one such stage, and one whole kit
DFFHQNx2 cell with its extracted parasitics, through one rising and one
falling edge, and prints the charge that each takes over the swing."""

from .. import spice
from . import common

# Rise capacitance of the DFFHQNx2 clock pin in the kit's LVT Liberty
# (asap7sc7p5t_SEQ_LVT, nldm, TT 0.7 V 25 C, SS 0.63 V 100 C, FF 0.77 V 0 C), fF
LIBERTY_FF = {"tt": 0.490416, "ss": 0.460088, "ff": 0.536915}
EDGE = 20e-12


def deck(vdd):
    body = ["Vdd vdd 0 {vdd}", common.SERIALIZER_PIN]
    for name in ("model", "kit"):
        body.append(f"V{name} drive_{name} 0 pwl(0 0 0.2n 0 {0.2e-9 + EDGE:.4g} {{vdd}} 0.6n {{vdd}} "
                    f"{0.6e-9 + EDGE:.4g} 0)")
        body.append(f"Vsense_{name} drive_{name} pin_{name} 0")
    body.append("Xmodel pin_model vdd 0 serializer_pin")
    body.append("Xkit 0 vdd pin_kit data q DFFHQNx2_ASAP7_75t_L")
    body.append("Vdata data 0 0")
    body.append(".control")
    body.append("tran 0.5p 1n 0 1p")
    for name in ("model", "kit"):
        body.append(f"meas tran rise_{name} integ i(Vsense_{name}) from=0.15n to=0.55n")
        body.append(f"meas tran fall_{name} integ i(Vsense_{name}) from=0.55n to=0.95n")
        body.append(f"let rise_ff_{name} = 1e15 * rise_{name} / {vdd:g}")
        body.append(f"let fall_ff_{name} = -1e15 * fall_{name} / {vdd:g}")
        body.append(f"print rise_ff_{name} fall_ff_{name}")
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


def main(corner_name, temp):
    ctx = common.context("pins", corner_name, temp)
    _, text = spice.run(ctx, "pins", deck(ctx.corner.vdd))
    values = {}
    for name in ("rise_ff_model", "fall_ff_model", "rise_ff_kit", "fall_ff_kit"):
        found = [line.split("=")[1] for line in text.splitlines() if line.strip().startswith(f"{name} =")]
        if len(found) != 1:
            raise common.BenchError(f"no single value of {name} in the log")
        values[name] = float(found[0])
    for name, value in values.items():
        common.figure(f"pin_{name}", value)
    if ctx.corner.name in LIBERTY_FF:
        common.figure("pin_rise_ff_liberty", LIBERTY_FF[ctx.corner.name])
    return 0
