set mirror [nookcell::cascode_mirror cascode_mirror nmos 2.5 1.0 2 1 1 4]
nookcell::enclose cascode_mirror $mirror
nookcell::write cascode_mirror

set mirror [nookcell::cascode_mirror cascode_mirror_p pmos 2.0 1.0 2 2 1 2]
nookcell::enclose cascode_mirror_p $mirror
nookcell::write cascode_mirror_p
