from layout.devices import strips
from layout.spice import devices

device = devices("cells/bias.spice", "bias")

ROWS = [["pfets"], ["nfets"]]


def strip(name, columns, gates):
    return strips(device, name, (columns, gates))[0]


def groups(net):
    vdd, vss = net("vdd"), net("vss")
    ibias, pb, pcas, pcasx, ptail = net("ibias"), net("pb"), net("pcas"), net("pcasx"), net("ptail")
    nsink, ncas, ntail = net("nsink"), net("ncas"), net("ntail")
    nsink_l, ncas_l, pcasx_l = net("nsink_l"), net("ncas_l"), net("pcasx_l")
    range_h, range_l = net("range_h"), net("range_l")
    return {
        "pfets": [
            strip("XMB21", [ntail, vdd], [pb]),
            strip("XMB6", [nsink, vdd], [pb]),
            strip("XMB4", [pb, vdd], [pb]),
            strip("XMB7", [ncas, vdd], [pb]),
            strip("XMB24", [ptail, vdd], [ptail]),
            strip("XMB10", [pcas, vdd], [pcas]),
            strip("XMB11", [pcasx, vdd], [pcasx]),
            strip("XMB13", [nsink, nsink_l], [range_h]),
            strip("XMB16", [ncas, ncas_l], [range_h]),
            strip("XMB19", [pcasx, pcasx_l], [range_h]),
            strip("XMB20", [vdd, pcasx_l], [range_l]),
        ],
        "nfets": [
            strip("XMB1", [vss, pb, vss], [ibias] * 2),
            strip("XMB2", [vss, pcas, vss], [ibias] * 2),
            strip("XMB0", [vss, ibias], [ibias]),
            strip("XMB3", [vss, pcasx, vss], [ibias] * 2),
            strip("XMB22", [vss, ptail, vss], [ibias] * 2),
            strip("XMB8", [vss, nsink], [nsink]),
            strip("XMB9", [vss, ncas], [ncas]),
            strip("XMB23", [vss, ntail], [ntail]),
            strip("XMB12", [nsink, nsink_l], [range_l]),
            strip("XMB14", [vss, nsink_l], [range_h]),
            strip("XMB15", [ncas, ncas_l], [range_l]),
            strip("XMB17", [vss, ncas_l], [range_h]),
            strip("XMB18", [pcasx, pcasx_l], [range_l]),
        ],
    }
