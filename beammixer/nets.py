VIEWS = ("schematic", "extracted")


class ViewError(ValueError):
    pass


def core_net(core, inner, view):
    # extraction flattens mixer_core, so a net x1.n below the core's instance becomes x1_n
    if view == "schematic":
        return f"{core}.{inner}"
    if view == "extracted":
        return f"{core}.{inner.replace('.', '_')}"
    raise ViewError(f"unknown view {view!r}, expected one of {', '.join(VIEWS)}")
