input::draw -r2 resarray_2r
