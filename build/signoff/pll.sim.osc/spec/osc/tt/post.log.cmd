cd /work/main && bash -e -o pipefail -c 'tclsh measure/osc_post.tcl'
