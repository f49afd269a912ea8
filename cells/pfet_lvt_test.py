from mantle.single import one_device

NAME = "pfet_lvt_test"
VARIANTS = ("st",)


def build(variant="st", name=NAME):
    return one_device(NAME, "sky130_fd_pr__pfet_01v8_lvt", supply="vdd", ring="n")
