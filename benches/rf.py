"""Divnotch rf bench"""

import numpy as np

import amp
from measure import bands, sparams

F_MU_MIN = 1e9
F_MU_MAX = 100e9


def run_sparameters():
    control = ["let Rbase = 50"]
    for code in amp.CODES:
        control += [amp.set_code(code), amp.biased_check(code), "sp lin 991 1g 100g",
                    "let Rbase = 50", f"wrs2p sp_code{code}.s2p"]
    log = amp.simulate("sp", amp.deck("S-parameters at every code", "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
                                      "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50", "\n".join(control)))
    amp.supply_currents(log)
    return {code: sparams.read_touchstone(amp.work_dir() / f"sp_code{code}.s2p") for code in amp.CODES}


def body():
    networks = run_sparameters()
    noise_figures = amp.noise_figures()
    rows = []
    for code, network in networks.items():
        s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        row = {"code": code, **bands.band_figures(network.f, s21_db, amp.F_LOW, amp.F_HIGH)}
        row["s11_low_db"] = sparams.db_at(network, 1, 1, amp.F_LOW)
        row["s11_high_db"] = sparams.db_at(network, 1, 1, amp.F_HIGH)
        row["nf_low_db"], row["nf_high_db"] = noise_figures[code]
        row["mu_min"] = sparams.mu_min(network, F_MU_MIN, F_MU_MAX)
        rows.append(row)
    amp.write_table("rf_codes", rows, list(rows[0]))

    code = amp.pick(rows)
    chosen = rows[code]
    amp.figures({
        "code": code,
        "s21_low_db": chosen["s21_low_db"],
        "s21_high_db": chosen["s21_high_db"],
        "imbalance_db": chosen["imbalance_db"],
        "rejection_db": chosen["rejection_db"],
        "rejection_30ghz_db": chosen["rejection_block_db"],
        "nf_low_db": chosen["nf_low_db"],
        "nf_high_db": chosen["nf_high_db"],
        "s11_low_db": chosen["s11_low_db"],
        "s11_high_db": chosen["s11_high_db"],
        "mu_min": min(row["mu_min"] for row in rows),
        "null_code": max(rows, key=lambda row: (row["rejection_db"], -row["code"]))["code"],
    })


if __name__ == "__main__":
    amp.main(body)
