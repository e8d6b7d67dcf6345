from layout.devices import strips
from layout.spice import devices

device = devices("cells/bias.spice", "bias")

ROWS = [["pfets"], ["nfets"], ["lines_n"]]


def strip(name, columns, gates):
    return strips(device, name, (columns, gates))[0]


# long two-finger devices as two strips, to keep every n-diffusion within 15 um of a tap
def halves(name, drain, source, gate):
    return strips(device, name, ([source, drain], [gate]), ([drain, source], [gate]))


def groups(net):
    vdd, vss = net("vdd"), net("vss")
    ibias, pb, pcas, pcasx, ptail = net("ibias"), net("pb"), net("pcas"), net("pcasx"), net("ptail")
    nsink, ncas, ntail, psink = net("nsink"), net("ncas"), net("ntail"), net("psink")
    nsink_b, ncas_b, pcasx_b = net("nsink_b"), net("ncas_b"), net("pcasx_b")
    nsink_c, ncas_c, pcasx_c = net("nsink_c"), net("ncas_c"), net("pcasx_c")
    on_a, en_b = net("on_a"), net("en_b")
    on_m, on_m_b, on_l, on_l_b = net("on_m"), net("on_m_b"), net("on_l"), net("on_l_b")
    return {
        "pfets": [
            # lines
            strip("XMB21", [ntail, vdd], [pb]),
            strip("XMB4", [pb, vdd], [pb]),
            strip("XMB7", [ncas, vdd], [pb]),
            strip("XMB34", [psink, vdd], [psink]),
            strip("XMB6", [vdd, nsink, vdd], [psink] * 2),
            strip("XMB24", [ptail, vdd], [ptail]),
            strip("XMB10", [pcas, vdd], [pcas]),
            strip("XMB11", [pcasx, vdd], [pcasx]),

            # power-down pull-ups
            strip("XMQ1", [vdd, pb], [on_a]),
            strip("XMQ2", [vdd, pcas], [on_a]),
            strip("XMQ3", [vdd, pcasx], [on_a]),
            strip("XMQ4", [vdd, ptail], [on_a]),
            strip("XMQ8", [vdd, psink], [on_a]),

            # unit B and unit C line switches
            strip("XMB13", [nsink, nsink_b], [on_m_b]),
            strip("XMB16", [ncas, ncas_b], [on_m_b]),
            strip("XMB19", [pcasx, pcasx_b], [on_m_b]),
            strip("XMB20", [vdd, pcasx_b], [on_m]),
            strip("XMB26", [nsink, nsink_c], [on_l_b]),
            strip("XMB29", [ncas, ncas_c], [on_l_b]),
            strip("XMB32", [pcasx, pcasx_c], [on_l_b]),
            strip("XMB33", [vdd, pcasx_c], [on_l]),
        ],
        "lines_n": [
            # lines
            *halves("XMB1", pb, vss, ibias),
            *halves("XMB2", pcas, vss, ibias),
            strip("XMB0", [vss, ibias], [ibias]),
            *halves("XMB3", pcasx, vss, ibias),
            *halves("XMB22", ptail, vss, ibias),
            *halves("XMB5", psink, vss, ibias),
            strip("XMB8", [vss, nsink, vss], [nsink] * 2),
            strip("XMB9", [vss, ncas], [ncas]),
            strip("XMB23", [vss, ntail], [ntail]),
        ],
        "nfets": [
            # power-down pull-downs
            strip("XMQ0", [vss, ibias], [en_b]),
            strip("XMQ5", [vss, nsink], [en_b]),
            strip("XMQ6", [vss, ncas], [en_b]),
            strip("XMQ7", [vss, ntail], [en_b]),

            # unit B and unit C line switches
            strip("XMB12", [nsink, nsink_b], [on_m]),
            strip("XMB14", [vss, nsink_b], [on_m_b]),
            strip("XMB15", [ncas, ncas_b], [on_m]),
            strip("XMB17", [vss, ncas_b], [on_m_b]),
            strip("XMB18", [pcasx, pcasx_b], [on_m]),
            strip("XMB25", [nsink, nsink_c], [on_l]),
            strip("XMB27", [vss, nsink_c], [on_l_b]),
            strip("XMB28", [ncas, ncas_c], [on_l]),
            strip("XMB30", [vss, ncas_c], [on_l_b]),
            strip("XMB31", [pcasx, pcasx_c], [on_l]),
        ],
    }
