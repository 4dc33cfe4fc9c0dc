"""Divnotch kick bench"""

import os
from concurrent.futures import ThreadPoolExecutor

import amp
from measure import kick

GROUPS = 4
KICK_S = 100e-12
RUN_S = 3.1e-9
STEP_S = 1e-12

# 2 ps kick of 20 mV through the 50 ohm source, 100 ps after the start
SOURCE = f"vkick kick 0 dc 0 pulse(0 20m {KICK_S:.6g} 0.5p 0.5p 1.5p 100n)\nrsource kick rf_in 50"


def control(codes):
    lines = []
    for code in codes:
        lines += [amp.set_code(code), amp.biased_check(code),
                  f"tran {STEP_S} {RUN_S:.6g} 0 {STEP_S}",
                  "meas tran settled find v(rf_out) at=90p",
                  "meas tran supply_now avg i(vdd) from=10p to=90p",
                  "let kick_supply_ma = -1000*supply_now",
                  f'echo "kick_supply_ma_code{code} = $&kick_supply_ma"',
                  f"wrdata kick_code{code}.txt v(rf_out)",
                  f"echo t_kick={KICK_S:.6g} v_settled=$&settled > kick_code{code}.par"]
    return "\n".join(lines)


def run_group(codes):
    names = ", ".join(map(str, codes))
    deck = amp.deck(f"kick at codes {names}", SOURCE, "rload rf_out 0 50", control(codes), codes[0])
    log = amp.simulate(f"kick_group{codes[0]}", deck)
    amp.bias_currents(log, codes)
    return amp.code_values(log, "kick_supply_ma", codes)


def body():
    # Split the codes over a few ngspice runs side by side
    given = os.environ.get("SIGNOFF_CODE")
    codes = list(amp.CODES) if given is None else [amp.given_code(given)]
    groups = [group for group in (codes[start::GROUPS] for start in range(GROUPS)) if group]
    supply = {}
    with ThreadPoolExecutor(max_workers=GROUPS) as pool:
        for found in pool.map(run_group, groups):
            supply.update(found)
    for code in codes:
        amp.report(f"code {code}: operating supply current {supply[code]:.3f} mA")

    # Judge the ringing of every code
    options = [] if given is None else ["--code", str(codes[0])]
    if kick.main([str(amp.work_dir()), *options]) != 0:
        raise amp.MeasureError("the kick measurement failed")
    amp.figures({"supply_min_ma": min(supply.values()), **({} if given is None else {"code": codes[0]})})


if __name__ == "__main__":
    amp.main(body)
