from mantle.single import one_device

NAME = "nfet_lvt_test"
VARIANTS = ("st",)


def build(variant="st", name=NAME):
    return one_device(NAME, "sky130_fd_pr__nfet_01v8_lvt", supply="vss", ring="p")
