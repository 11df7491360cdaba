# Design failures

Each failure met while designing monsteer, with its cause and its fix. Figures name the bench and
corner that showed them; all are from the schematic unless said otherwise.

