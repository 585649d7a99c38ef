# Primitive library sizes

# Each cell of the library and the primitive call that draws it at the origin
set primitive_cells {
    pair_2            {centroid_pair -type n -w 3 -l 0.5 -fingers 2 -rows 1}
    pair_4            {centroid_pair -type p -w 3 -l 1 -fingers 4 -rows 2}
    pair_8            {centroid_pair -type p -w 5 -l 1 -fingers 8 -rows 2}
    mirror_1          {interdigitated_mirror -type n -w 2 -l 2 -input 2 -ratio 1}
    mirror_4          {interdigitated_mirror -type n -w 5 -l 2 -input 2 -ratio 4}
    mirror_20         {interdigitated_mirror -type p -w 5 -l 0.5 -input 1 -ratio 20}
    capacitor_4       {mim_array -w 4.9 -l 4.9 -groups {{TOP BOTA 4} {TOP BOTB 1}}}
    capacitor_16      {mim_array -w 4.9 -l 4.9 -groups {{TOP BOTA 16} {TOP BOTB 1}}}
    capacitor_channel {mim_array -w 4.9 -l 4.9 -rows 9 -groups {{GP IN 48} {GP OUT 3} {GN IN 16} {GN OUT 1}}}
    ring_small        {guard_ring 0 0 4 4 -type p}
    ring_medium       {guard_ring 0 0 12 6 -type n -well 1}
    ring_large        {guard_ring 0 0 30 20 -type p -width 0.6}
    enclosure_small   {deep_nwell 0 0 4 4 -body PW}
    enclosure_medium  {deep_nwell 0 0 12 8 -body PW}
    enclosure_large   {deep_nwell 0 0 30 20 -body PW}
}
