cd /work/main && bash -e -o pipefail -c 'sh /tmp/hdr.sh'
