set pair [nookcell::centroid_pair centroid_pair nmos 5.0 0.5 2 1 1 ABBA/BAAB]
nookcell::enclose centroid_pair $pair
nookcell::write centroid_pair

set pair [nookcell::centroid_pair centroid_pair_p pmos 3.0 0.5 2 2 1 ABBA]
nookcell::enclose centroid_pair_p $pair
nookcell::write centroid_pair_p
