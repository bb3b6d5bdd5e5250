# Corner choice test input

`corners.csv` is a made-up record in the layout that `make corners` writes, with the six headroom rows of the `dc` bench at four corners and one error row that the choice must pass over. Its values come from no simulation. The smallest headroom is least at `fs_hot` (41.5 mV on `sat_feed_pair`) and next at `ss_hot_highv` (55 mV on `sat_dn_pair`), while `sf_cold` has the least headroom on average but not the least smallest figure.
