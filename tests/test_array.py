from bodweigh.layout import array


def test_babbab_shares_its_centroid():
    places = array.centroids(array.row_order("BABBAB"))
    assert places["A"] == places["B"]


def test_abba_shares_its_centroid():
    places = array.centroids("ABBA")
    assert places["A"] == places["B"]


def test_aabb_centroids_differ_both_orders():
    forward = array.centroids("AABB")
    backward = array.centroids("BBAA")
    assert forward["A"] < forward["B"]
    assert backward["A"] > backward["B"]


def test_dummies_do_not_count():
    assert array.centroids("DAABD") == {"A": 1.5, "B": 3.0}


def test_each_group_holds_both_orientations():
    order = array.row_order("BABBAB")
    flips = array.orientations(order)
    for group in "AB":
        mine = [flip for name, flip in zip(order, flips) if name == group]
        assert mine.count(True) == mine.count(False)
