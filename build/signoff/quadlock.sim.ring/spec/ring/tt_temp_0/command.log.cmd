cd /work/main && bash -e -o pipefail -c 'bash /tmp/dummy2.sh'
