Design failures
===============

Each failure met while designing the channel, with its cause and its fix. Figures are
from the schematic at the corner named.

