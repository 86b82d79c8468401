"""Plain-Python parts of the decap and core drawings (importable without KLayout, so that pytest can test them):
which of lna_decap's tiles are damped and by which resistor."""


def decap_tiles(devs, cell="lna_decap"):
    """Splits a decap's schematic, {instance: (nets, model, params)} as plan.read_devices gives, into its
    undamped tiles (cap_cmim from vdd to vss) and its damped ones, as (tile, resistor, node) with the rppd from
    the tile's bottom-plate node to vss (bulk vss), each in name order. Fails on a tile whose top plate is not on
    vdd, a bottom plate with no such resistor, a resistor with no tile, or a cell with no tile of either kind."""
    res = {}
    for inst, (nets, model, p) in devs.items():
        if model == "rppd":
            if nets[1:] != ["vss", "vss"] or nets[0] in res:
                raise ValueError("%s: %s is not the one rppd from a tile's node to vss: %s" % (cell, inst, nets))
            res[nets[0]] = inst
        elif model != "cap_cmim":
            raise ValueError("%s: %s is a %s, neither a tile nor its resistor" % (cell, inst, model))
    und, damped = [], []
    for inst in sorted(devs):
        nets, model, p = devs[inst]
        if model != "cap_cmim":
            continue
        if nets[0] != "vdd":
            raise ValueError("%s: %s's top plate is on %s, not vdd" % (cell, inst, nets[0]))
        if nets[1] == "vss":
            und.append(inst)
        elif nets[1] in res:
            damped.append((inst, res.pop(nets[1]), nets[1]))
        else:
            raise ValueError("%s: %s's bottom plate %s has no rppd to vss" % (cell, inst, nets[1]))
    if res:
        raise ValueError("%s: rppd with no tile: %s" % (cell, sorted(res.values())))
    if not und or not damped:
        raise ValueError("%s: expected undamped and damped tiles, read %s" % (cell, sorted(devs)))
    return und, damped
