* bond pad in the form that ext2spice writes, typed for the test

C0 m3_n8000_n3873r# sub 89.8197f **FLOATING
