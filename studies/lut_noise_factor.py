import sys

from tansel.lut.table import Library

BOLTZMANN = 1.380649e-23


def main(folder="build/lut"):
    library = Library(folder)
    print(f"{'device':16} {'corner':8} {'L um':>5} {'gm/ID':>6} {'10 MHz':>7} {'100 kHz':>8}")
    for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for corner in ("tt", "ss_hot"):
            table = library.table(device, corner)
            kelvin = float(table.arrays["temp"]) + 273.15
            for length in (1, 8):
                for gm_id in (6, 10, 13):
                    point = table.at_gm_id(length, gm_id, vds=1.65)
                    thermal = 4 * BOLTZMANN * kelvin * point["gm"]

                    # drain noise over 4kT.gm, the factor gamma where the flicker noise has died out
                    high = table.noise(length, 1e7, gm_id=gm_id) / thermal
                    middle = table.noise(length, 1e5, gm_id=gm_id) / thermal
                    print(f"{device:16} {corner:8} {length:5g} {gm_id:6g} {high:7.2f} {middle:8.2f}")

    # highest gm/ID at L = 1 um, the input pair's length
    print(f"\n{'device':16} {'corner':8} {'peak gm/ID':>10}")
    for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for corner in ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf", "fs"):
            curves = library.table(device, corner).curves(1, 1.65, 0)
            print(f"{device:16} {corner:8} {(curves['gm'] / curves['id']).max():10.1f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
