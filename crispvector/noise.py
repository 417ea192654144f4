import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 100.0


def noise_figure_db(added_density, source_ohm=SOURCE_OHM, kelvin=REFERENCE_KELVIN):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a circuit with a noiseless source."""
    added = np.square(np.asarray(added_density, dtype=float))
    return 10.0 * np.log10(1.0 + added / (4.0 * BOLTZMANN * kelvin * source_ohm))
